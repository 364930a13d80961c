la chain alone: small-signal response into the four slicers

* supply and bias: the lane's bias cell from its schematic, which this configuration does not
* list, on the bench's own 50 uA reference
vdd vdd 0 {vdd}
.include build/sch/bias.spice
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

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
