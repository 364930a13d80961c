offset trim with mismatch at boost codes 0 and 7

.include ../spice/ctle.sp
.include ../spice/la.sp
.include ../spice/lane_rx.sp

* The trim is a successive approximation on the DAC from the ones count of d0 and d1 together,
* two decisions of each slicer a step, as the calibration logic does it. A bit is kept unless
* more than half the decisions are ones, so the trim lands just below the flip of the slicer
* that flips last and the other slicer's own offset pulls its residual back toward zero. The
* search stops up to one whole step below a flip, not half of one.
* A slow differential ramp on the line (0.25 mV/ns at the LA input) then finds where each slicer
* flips at the trim. benches/offset_trim.py (post) takes the LA input midway between the last
* zero and the first one decision, less its idle value, as the residual. The offset before trim
* is that flip point plus the DAC shift from code 32 to the trim, both read at the LA input in
* this run, with its sign turned so that it is a source in series with the LA input. The ramp
* runs from -6 to +4 mV because the search leaves the last slicer to flip above zero.

.param vcm = {vdd*32.4/45.6}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* idle line at the termination's common mode, pads' 50 ohm, ramp source for the residual
vcm cm 0 {vcm}
vldp lp cm dc 0 pwl(0 0 1n 0)
vldn cm ln dc 0 pwl(0 0 1n 0)
rsp lp rxp 50
rsn ln rxn 50
cpadp rxp 0 200f
cpadn rxn 0 200f

* complementary 1 GHz data clocks, 40 ps edges through 50 ohm
* clkdb starts low so that no slicer is evaluating in the operating point
vckd ckds 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
vckdb ckdbs 0 pulse(0 {vdd} 0.7n 40p 40p 460p 1n)
rckd ckds clkd 50
rckdb ckdbs clkdb 50

* edge slicers held in reset, as a load on the LA only
vcke clke 0 0
vckeb clkeb 0 0

* boost and DAC codes from the logic
vboost2 boost2 0 0
vboost1 boost1 0 0
vboost0 boost0 0 0
voff5 off5 0 {vdd}
voff4 off4 0 0
voff3 off3 0 0
voff2 off2 0 0
voff1 off1 0 0
voff0 off0 0 0

xfront rxp rxn boost2 boost1 boost0 off5 off4 off3 off2 off1 off0
+ clkd clkdb clke clkeb sd0 sd1 se0 se1 lap lan vbn vdd 0 rx_front

* demux inputs on the data slicers
xld0p sd0l sd0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xld0n sd0l sd0 0 0 sg13_lv_nmos w=0.4u l=0.13u
xld1p sd1l sd1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xld1n sd1l sd1 0 0 sg13_lv_nmos w=0.4u l=0.13u
cwd0 sd0 0 5f
cwd1 sd1 0 5f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option noinit
op
set vsup = $&v(vdd)
let halfsup = $vsup/2
set half = $&halfsup

foreach boost 0 7
 if $boost = 0
  foreach k 2 1 0
   alter vboost$k dc = 0
  end
 else
  foreach k 2 1 0
   alter vboost$k dc = $vsup
  end
 end

 * DAC at its middle and its ends, at the LA input
 foreach k 4 3 2 1 0
  alter voff$k dc = 0
 end
 alter voff5 dc = $vsup
 op
 let vd = v(xfront.ctp) - v(xfront.ctn)
 set vmid = $&vd
 foreach k 5 4 3 2 1 0
  alter voff$k dc = $vsup
 end
 op
 let up = 1000*(v(xfront.ctp) - v(xfront.ctn) - $vmid)
 set up = $&up
 foreach k 5 4 3 2 1 0
  alter voff$k dc = 0
 end
 op
 let down = 1000*($vmid - v(xfront.ctp) + v(xfront.ctn))
 set down = $&down
 let step = ($up + $down)/63
 echo "dac_up_c{$boost}_mv = $up"
 echo "dac_down_c{$boost}_mv = $down"
 echo "dac_step_c{$boost}_mv = $&step"

 * CTLE DC gain from the line source at code 32
 alter voff5 dc = $vsup
 dc vldp -1m 1m 2m
 let gain = (v(xfront.ctp)[1] - v(xfront.ctn)[1] - v(xfront.ctp)[0] + v(xfront.ctn)[0])/2m
 set gain = $&gain
 echo "ctle_dc_gain_c{$boost} = $gain"

 * successive approximation from the MSB
 foreach k 5 4 3 2 1 0
  set bit$k = 0
  alter voff$k dc = 0
 end
 foreach k 5 4 3 2 1 0
  alter voff$k dc = $vsup
  tran 50p 2.7n
  let ones = 0
  foreach t 1.1n 2.1n
   meas tran q0 find v(sd0) at=$t
   let ones = ones + (q0 gt $half)
  end
  foreach t 1.6n 2.6n
   meas tran q1 find v(sd1) at=$t
   let ones = ones + (q1 gt $half)
  end
  if ones le 2
   set bit$k = 1
  else
   alter voff$k dc = 0
  end
 end
 let code = 32*$bit5 + 16*$bit4 + 8*$bit3 + 4*$bit2 + 2*$bit1 + $bit0
 echo "trim_c{$boost} = $&code"
 op
 let vd = 1000*(v(xfront.ctp) - v(xfront.ctn))
 let shift = vd - 1000*$vmid
 echo "idle_c{$boost}_mv = $&vd"
 echo "shift_c{$boost}_mv = $&shift"

 * rising ramp from -6 to +4 mV at the LA input over 40 ns for the residual
 let ramphi = 2m/$gain
 let ramplo = -3m/$gain
 alter @vldp[pwl] = [ 0 $&ramplo 0.3n $&ramplo 40.3n $&ramphi ]
 alter @vldn[pwl] = [ 0 $&ramplo 0.3n $&ramplo 40.3n $&ramphi ]
 tran 50p 40.5n
 let vla = v(xfront.ctp) - v(xfront.ctn)
 wrdata ramp_c{$boost}.txt v(sd0) v(sd1) vla
 alter @vldp[pwl] = [ 0 0 1n 0 ]
 alter @vldn[pwl] = [ 0 0 1n 0 ]
end
.endc

.end
