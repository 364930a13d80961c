la chain alone: small-signal response into the four slicers

* supply and bias: the bias cell's reference, mirrors and vbn diode, copied here because the
* bias cell is not part of this configuration
vdd vdd 0 {vdd}
iref vdd iref 50u
rref vdd iref 1meg
xm1 n1 iref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xm6 iref iref n1 0 sg13_lv_nmos w=40u l=1u ng=4 m=1
xm2 n2 iref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=4
xm7 vbp iref n2 0 sg13_lv_nmos w=40u l=1u ng=4 m=4
xm3 p3 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=4
xm8 vbp vbp p3 vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=4
xm4 p4 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=4
xm9 vbn vbp p4 vdd sg13_lv_pmos w=40u l=0.5u ng=4 m=4
xm5 vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=4
xc1 vbn 0 cap_cmim w=20e-6 l=20e-6 m=1
xc2 vdd vbp cap_cmim w=20e-6 l=20e-6 m=1

* ctle output stage as its Norton equivalent: the stage's rppd loads to vdd, each pulling the
* current that puts the common mode at the ctle's 0.93 V at tt
.param ictle = 1.28m
xrlp vdd inp 0 rppd w=4u l=3.04u m=1 b=0
xrln vdd inn 0 rppd w=4u l=3.04u m=1 b=0
iinp inp 0 dc {ictle} ac 0.5m
iinn inn 0 dc {ictle} ac 0.5m 180

xla inp inn outp outn vbn vdd 0 la

* four slicers with the clock held high, where their inputs load most
.include build/sch/slicer.spice
xsd0 outp outn vdd sd0q sd0qb vdd 0 slicer
xsd1 outp outn vdd sd1q sd1qb vdd 0 slicer
xse0 outp outn vdd se0q se0qb vdd 0 slicer
xse1 outp outn vdd se1q se1qb vdd 0 slicer

.control
set num_threads=1
op
let in_cm = (v(inp) + v(inn))/2
let out_cm = (v(outp) + v(outn))/2
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"

* chain response from its own input
ac dec 100 10meg 40g
let gain = db(v(outp,outn)/v(inp,inn))
let g0 = gain[0]
let gmax = vecmax(gain)
let peaking = gmax - g0
let glow = g0 - 3
let bw = 0
meas ac bw when gain=glow fall=1
let bw_ghz = bw/1e9
echo "gain_db = $&g0"
echo "peaking_db = $&peaking"
if bw > 0
  echo "bw_ghz = $&bw_ghz"
else
  echo "la chain has no -3 dB point below 40 GHz"
end
.endc
.end
