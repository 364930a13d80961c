* CTLE, two stages

.subckt ctle inp inn outp outn b2 b1 b0 vbn vdd vss

* first stage
x1 inp inn midp midn b2 b1 b0 vbn vdd vss ctle_stage

* interstage wire
cwmid1 midp vss 10f
cwmid2 midn vss 10f

* second stage, its load also takes the offset DAC current
x2 midp midn outp outn b2 b1 b0 vbn vdd vss ctle_stage

.ends
