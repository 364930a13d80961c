pi interpolator phase sweep and code stepping at the data clock's loads

* One turn of the 6-bit Gray code, 65 steps with the wrap back to code 0, judged on the rising
* edges of both outputs: clk clocks slicer d0, the d0, d1 and e0 demuxes and the divider, clkb
* clocks slicer d1 and the e1 demux. Each step is 4.25 ns, so successive codes arrive 0, 0.25,
* 0.5 and 0.75 ns into the 1 ns input period, and since the output itself turns once over the
* 64 codes, the arrivals also sweep the whole period of the interpolator's own clock.

.param tc=4.25e-9 t0=16e-9 tr=50e-12

* supply the interpolator on its own source, and bias it from the bench reference
* start from zero with the supplies ramped, since the loads' flip-flops leave no DC solution at ss
vdd vdd 0 pwl(0 0 1n {vdd})
vpi vddpi 0 pwl(0 0 1n {vdd})
iref vdd iref 50u
rref vdd iref 1meg
xb iref vbn vbp vdd 0 bias

* drive I and Q at 0.9 V common mode, 0.6 Vppd, 50 ohm a side, I rising through zero at 0.22 ns
* smooth sources with the crossing slope of 60 ps linear edges: a pulse's corners are breakpoints
* that cost the run a quarter of its time
bckip sip 0 v = 0.9 + 0.15*tanh(5.3052*sin(6.283185e9*(time - 0.22e-9)))
bckin sin 0 v = 0.9 - 0.15*tanh(5.3052*sin(6.283185e9*(time - 0.22e-9)))
rckip sip ckip 50
rckin sin ckin 50
bckqp sqp 0 v = 0.9 + 0.15*tanh(5.3052*sin(6.283185e9*(time - 0.47e-9)))
bckqn sqn 0 v = 0.9 - 0.15*tanh(5.3052*sin(6.283185e9*(time - 0.47e-9)))
rckqp sqp ckqp 50
rckqn sqn ckqn 50

* step the Gray code from t0 every tc, bit b 12 ps x b late (60 ps from g0 to g5)
* bit b below 5 is high from code 2^b for 2^(b+1) codes in every 2^(b+2); g5 from code 32 to 63
vg5 g5_s 0 pulse(0 {vdd} {t0 + 32*tc + 60e-12} {tr} {tr} {32*tc - tr} {64*tc})
vg4 g4_s 0 pulse(0 {vdd} {t0 + 16*tc + 48e-12} {tr} {tr} {32*tc - tr} {64*tc})
vg3 g3_s 0 pulse(0 {vdd} {t0 + 8*tc + 36e-12} {tr} {tr} {16*tc - tr} {32*tc})
vg2 g2_s 0 pulse(0 {vdd} {t0 + 4*tc + 24e-12} {tr} {tr} {8*tc - tr} {16*tc})
vg1 g1_s 0 pulse(0 {vdd} {t0 + 2*tc + 12e-12} {tr} {tr} {4*tc - tr} {8*tc})
vg0 g0_s 0 pulse(0 {vdd} {t0 + tc} {tr} {tr} {2*tc - tr} {4*tc})
rg5 g5_s g5 100
rg4 g4_s g4 100
rg3 g3_s g3 100
rg2 g2_s g2 100
rg1 g1_s g1 100
rg0 g0_s g0 100

xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 clk clkb vbn vbp vddpi 0 pi

* load clk and clkb with the data interpolator's next stages and clock wires in the lane
* the d0, d1 and e0 demuxes load clk alike, so one demux of multiplicity 3 stands for them
xsd0 lap lan clk sd0 sd0b vdd 0 slicer
xsd1 lap lan clkb sd1 sd1b vdd 0 slicer
xdiv clk rst_n clk250 load vdd 0 clkdiv
xdmd sd0 clk clk load d_3 d_2 d_1 d_0 vdd 0 demux m=3
xdme1 sd1 clkb clk load e1_3 e1_2 e1_1 e1_0 vdd 0 demux
cwckd1 clk 0 30f
cwckd2 clkb 0 30f

* feed the slicers 800 mVppd at 0.8 V common mode, a 2.6 ns square so that decisions vary
* the e1 demux takes d1's decisions, since the edge slicers run on the other interpolator
vlap slap 0 pulse(0.6 1.0 0.3n 60p 60p 1.24n 2.6n)
vlan slan 0 pulse(1.0 0.6 0.3n 60p 60p 1.24n 2.6n)
rlap slap lap 100
rlan slan lan 100

* release the divider's reset after the bias has settled
vrst srst 0 pwl(0 0 6n 0 6.1n {vdd})
rrst srst rst_n 100

* edge times within 0.5 ps of ngspice's default tolerances
.options reltol=3e-3 klu

.control
save v(clk) v(clkb) v(ckip) v(ckin) v(vdd) i(vpi)
let tz = 296.25n
let tend = 0
tran 20p $&tz uic
let tend = vecmax(time)
let vi = v(ckip) - v(ckin)
let vh = vecmax(v(vdd)) / 2
let period = 1n
let tstep = 4.25n
let start = 16n

* read the supply current of the interpolator alone
meas tran iavg avg i(vpi) from=$&start to=$&tz > /dev/null
let idd = -1000 * iavg

let worst_inl = 0
let worst_mono = 0
let worst_lost = 0
let worst_duty = 50
let broken = 0
let inl_out = vector(2)
let lost_out = vector(2)
let delay_out = vector(2)
let ph = vector(65)
let x = vector(64)
let xm = mean(x)

* judge the rising edges of clk, then of clkb
let o = 0
while o < 2
  if o = 0
    let out = v(clk)
  else
    let out = v(clkb)
  end

  * measure the rising phase of each code against the I input 1 ns after the next code
  * arrives, when the code is settled and the next one is still in the synchroniser
  let c = 0
  while c < 65
    let ta = start + (c + 1) * tstep + 1n
    meas tran te when out=$&vh rise=1 td=$&ta > /dev/null
    if te < ta
      let tx = ta + 60p
      meas tran te when out=$&vh rise=1 td=$&tx > /dev/null
    end
    let tb = te - period
    meas tran ti when vi=0 rise=1 td=$&tb > /dev/null
    if ti < tb
      let tx = tb + 60p
      meas tran ti when vi=0 rise=1 td=$&tx > /dev/null
    end
    meas tran tf when out=$&vh fall=1 td=$&te > /dev/null
    meas tran tn when out=$&vh rise=1 td=$&tf > /dev/null
    if te < ta - 20p
      let broken = 1
      echo "diag output $&o early at code $&c: $&te against $&ta"
    end
    if te > ta + 2n
      let broken = 1
      echo "diag output $&o late at code $&c: $&te against $&ta"
    end
    if tf le te
      let broken = 1
    end
    if tn le tf
      let broken = 1
    end
    let ph[c] = (te - ti) / period * 360
    let duty = (tf - te) / (tn - te) * 100
    if abs(duty - 50) > abs(worst_duty - 50)
      let worst_duty = duty
    end
    if c = 0
      let delay_out[o] = (te - ti - period * floor((te - ti) / period)) * 1e12
    end
    let c = c + 1
  end

  * unwrap the phase along the codes
  let c = 1
  while c < 65
    let ph[c] = ph[c] - 360 * floor((ph[c] - ph[c - 1] + 180) / 360)
    let c = c + 1
  end

  * take the INL against the best-fit line over codes 0 to 63
  let y = ph[0,63]
  let slope = mean((x - xm) * (y - mean(y))) / mean((x - xm) * (x - xm))
  let inl = vecmax(abs(y - mean(y) - slope * (x - xm)))
  let inl_out[o] = inl
  if inl > worst_inl
    let worst_inl = inl
  end

  * count steps that do not advance, wrap included
  let d = ph[1,64] - ph[0,63]
  let mono = 64 * mean(d le 0)
  if mono > worst_mono
    let worst_mono = mono
  end

  * count rising edges over the turn against the input periods less one, and narrow pulses
  let ta = start + 1n
  meas tran tfirst when out=$&vh rise=1 td=$&ta > /dev/null
  if tfirst < ta
    let broken = 1
  end
  let ta = start + 64 * tstep + 5n
  meas tran tlast when out=$&vh rise=1 td=$&ta > /dev/null
  if tlast < ta
    let broken = 1
  end
  let expected = floor((tlast - tfirst) / period + 0.5) - 1
  let edges = 0
  let narrow = 0
  let t = tfirst
  while t < tlast - 1p
    meas tran tf when out=$&vh fall=1 td=$&t > /dev/null
    meas tran tr when out=$&vh rise=1 td=$&tf > /dev/null
    if tf - t < 250p
      let narrow = narrow + 1
    end
    if tr - tf < 250p
      let narrow = narrow + 1
    end
    let edges = edges + 1
    if tr le t
      let broken = 1
      let tr = tlast
    end
    let t = tr
  end
  let lost = abs(edges - expected) + narrow
  let lost_out[o] = lost
  if lost > worst_lost
    let worst_lost = lost
  end
  let o = o + 1
end

* count clk edges from the first code step to the first moved edge
let k = 0
let moved = 0
let ta = start
while moved = 0
  meas tran te when v(clk)=$&vh rise=1 td=$&ta > /dev/null
  if te < ta
    let tx = ta + 60p
    meas tran te when v(clk)=$&vh rise=1 td=$&tx > /dev/null
  end
  let tb = te - period
  meas tran ti when vi=0 rise=1 td=$&tb > /dev/null
  if ti < tb
    let tx = tb + 60p
    meas tran ti when vi=0 rise=1 td=$&tx > /dev/null
  end
  let now = (te - ti) / period * 360
  if k = 0
    let phase0 = now
  end
  if abs(now - phase0 - 360 * floor((now - phase0 + 180) / 360)) > 2.8
    let moved = 1
  end
  if k > 8
    let moved = 1
  end
  if k = 0
    let ta = start + tstep
  else
    let ta = te + 100p
  end
  let k = k + 1
end
let k = k - 1

* void every figure when the transient fell short, a clock stopped or an edge fell outside its window
if tend < tz - 1p
  let broken = 1
end
if broken = 1
  let worst_inl = 1000
  let worst_mono = 64
  let worst_lost = 1000
end

echo "inl_deg = $&worst_inl"
echo "nonmonotonic_steps = $&worst_mono"
echo "clock_edges_lost = $&worst_lost"
let clk_inl = inl_out[0]
let clkb_inl = inl_out[1]
let clk_lost = lost_out[0]
let clkb_lost = lost_out[1]
let clk_delay = delay_out[0]
let clkb_delay = delay_out[1]
echo "clk_inl_deg = $&clk_inl"
echo "clkb_inl_deg = $&clkb_inl"
echo "clk_edges_lost = $&clk_lost"
echo "clkb_edges_lost = $&clkb_lost"
echo "duty_pct = $&worst_duty"
echo "delay_ps = $&clk_delay"
echo "clkb_delay_ps = $&clkb_delay"
echo "latency_cycles = $&k"
echo "idd_ma = $&idd"
.endc

.end
