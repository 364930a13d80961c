* flatgain_rx lane

* data path from the pads to the slicer decisions
.subckt rx_front rxp rxn boost2 boost1 boost0 off5 off4 off3 off2 off1 off0
+ clkd clkdb clke clkeb sd0 sd1 se0 se1 lap lan vbn vdd vss

* termination, CTLE, offset DAC and LA
xterm rxp rxn vdd vss rx_term
xctle rxp rxn ctp ctn boost2 boost1 boost0 vbn vdd vss ctle
xdac ctp ctn off5 off4 off3 off2 off1 off0 vbn vdd vss offset_dac
xla ctp ctn lap lan vbn vdd vss la

* slicers
xsd0 lap lan clkd sd0 sd0b vdd vss slicer
xsd1 lap lan clkdb sd1 sd1b vdd vss slicer
xse0 lap lan clke se0 se0b vdd vss slicer
xse1 lap lan clkeb se1 se1b vdd vss slicer

* wire loads
cwla1 lap vss 20f
cwla2 lan vss 20f
cwct1 ctp vss 10f
cwct2 ctn vss 10f
.ends rx_front

.subckt lane_rx rxp rxn ckip ckin ckqp ckqn iref rst_n
+ boost2 boost1 boost0 off5 off4 off3 off2 off1 off0
+ pid5 pid4 pid3 pid2 pid1 pid0 pie5 pie4 pie3 pie2 pie1 pie0
+ d0_3 d0_2 d0_1 d0_0 d1_3 d1_2 d1_1 d1_0 e0_3 e0_2 e0_1 e0_0 e1_3 e1_2 e1_1 e1_0
+ clk250 lap lan vdd vss

xbias iref vbn vbp vdd vss bias
xfront rxp rxn boost2 boost1 boost0 off5 off4 off3 off2 off1 off0
+ clkd clkdb clke clkeb sd0 sd1 se0 se1 lap lan vbn vdd vss rx_front

* supply decoupling behind the package
xdecap vdd vss decap

* interpolators
xpid ckip ckin ckqp ckqn pid5 pid4 pid3 pid2 pid1 pid0 clkd clkdb vbn vdd vss pi
xpie ckip ckin ckqp ckqn pie5 pie4 pie3 pie2 pie1 pie0 clke clkeb vbn vdd vss pi

* divider and demuxes on the data clock; e1 is caught on its falling edge
xdiv clkd rst_n clk250 load vdd vss clkdiv
xdmd0 sd0 clkd clkd load d0_3 d0_2 d0_1 d0_0 vdd vss demux
xdmd1 sd1 clkd clkd load d1_3 d1_2 d1_1 d1_0 vdd vss demux
xdme0 se0 clkd clkd load e0_3 e0_2 e0_1 e0_0 vdd vss demux
xdme1 se1 clkdb clkd load e1_3 e1_2 e1_1 e1_0 vdd vss demux

* clock wire loads
cwckd1 clkd vss 30f
cwckd2 clkdb vss 30f
cwcke1 clke vss 15f
cwcke2 clkeb vss 15f
.ends lane_rx
