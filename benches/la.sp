la response and limiting swing

.include ../spice/la.sp

* bias
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* supplies, the la on its own source for its current
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* ctle output resistance at 0.9 V common mode, 1 GHz square of 200 mVppd
vinp srcp 0 dc 0.9 ac 0.5 pulse(0.85 0.95 0.2n 40p 40p 460p 1n)
vinn srcn 0 dc 0.9 ac -0.5 pulse(0.95 0.85 0.2n 40p 40p 460p 1n)
rinp srcp inp 300
rinn srcn inn 300

xla inp inn outp outn vbn vdda 0 la

* four slicers with the clock held high, where their inputs load most
xsd0 outp outn vdd sd0q sd0qb vdd 0 slicer
xsd1 outp outn vdd sd1q sd1qb vdd 0 slicer
xse0 outp outn vdd se0q se0qb vdd 0 slicer
xse1 outp outn vdd se1q se1qb vdd 0 slicer

* lap/lan route to the slicers
cwout1 outp 0 20f
cwout2 outn 0 20f

.control
op
let la_ma = -1000*i(vdda)
let cell_ma = la_ma/3
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
echo "la_ma = $&la_ma"
echo "cell_ma = $&cell_ma"
echo "out_cm_v = $&out_cm"

* chain and middle cell response
ac dec 100 10meg 40g
let gain = db(v(outp,outn)/v(srcp,srcn))
let gcell = db(v(xla.mid2p,xla.mid2n)/v(xla.mid1p,xla.mid1n))
let g0 = gain[0]
let gmax = vecmax(gain)
let peaking = gmax - g0
let c0 = gcell[0]
let cmax = vecmax(gcell)
let cpeak = cmax - c0
let glow = g0 - 3
let clow = c0 - 3
let bw = 0
let cbw = 0
meas ac bw when gain=glow fall=1
meas ac cbw when gcell=clow fall=1
let bw_ghz = bw/1e9
let cbw_ghz = cbw/1e9
echo "gain_db = $&g0"
if bw > 0
  echo "bw_ghz = $&bw_ghz"
else
  echo "la chain has no -3 dB point below 40 GHz"
end
echo "peaking_db = $&peaking"
echo "cell_gain_db = $&c0"
if cbw > 0
  echo "cell_bw_ghz = $&cbw_ghz"
end
echo "cell_peaking_db = $&cpeak"

* settled levels of the limited output, three periods
tran 2p 6n
let vd = v(outp,outn)
meas tran hi1 avg vd from=2.5n to=2.68n
meas tran hi2 avg vd from=3.5n to=3.68n
meas tran hi3 avg vd from=4.5n to=4.68n
meas tran lo1 avg vd from=3.0n to=3.18n
meas tran lo2 avg vd from=4.0n to=4.18n
meas tran lo3 avg vd from=5.0n to=5.18n
let swing = 1000*((hi1 + hi2 + hi3) - (lo1 + lo2 + lo3))/3
echo "swing_mvppd = $&swing"
.endc
.end
