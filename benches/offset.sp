offset trim with mismatch at boost codes 0 and 7

.include ../spice/ctle.sp
.include ../spice/lane_rx.sp

* The trim is two successive approximations on the DAC, one from d0's decisions and one from
* d1's, as the calibration logic does it. A bit is kept where that slicer decided zero, so each
* search stops up to one step below its own slicer's flip, and the trim is the code halfway
* between the two, rounded up, so that neither slicer keeps the whole spread of their flips. Each step takes one decision of each slicer, or, where the LA output
* at DC is more than 100 mV from zero (about seven sigma of a slicer's own offset), both
* decisions from its sign.
* The second search tries the first's codes for as long as d1 decided as d0 did, so it takes
* d1's decisions at those codes from the first search's steps and simulates, and logs, only the
* steps after the two searches part.
* Each slicer's flip at the trim is then bracketed to 0.24 mV by bisection on a DC line level,
* one short transient from the operating point a probe, starting from the bracket that the
* search's decisions give. Every decision is logged with the LA input that it saw.
* benches/offset_trim.py (post) replays the search, takes each flip as the middle of its
* bracket less the idle LA input at the trim, and the offset before trim as that flip plus
* the DAC shift from code 32 to the trim, with its sign turned so that it is a source in
* series with the LA input.
* A decision is read as the sign across the StrongARM outputs 10 ps before its clock falls.
* The SR output follows it but takes up to 0.47 ns at ss.

.param vcm = {vdd*32.4/45.6}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* idle line at the termination's common mode, pads' 50 ohm, probe levels on the line
vcm cm 0 {vcm}
vldp lp cm 0
vldn cm ln 0
rsp lp rxp 50
rsn ln rxn 50
cpadp rxp 0 200f
cpadn rxn 0 200f

* complementary 1 GHz data clocks, 40 ps edges through 50 ohm
* Each decision is taken on a slicer's second evaluation, with the other slicer's reset edge at
* its sampling edge as in mission. The first evaluation after the operating point flips up to
* 0.3 mV lower at the LA input at ss, because the slicer starts fully reset. clkd's first high
* phase is cut to about 0.2 ns to save a period, and both clocks start low, so no slicer
* evaluates in the operating point. The corners are kept as breakpoints: smooth tanh clocks let ngspice step
* across an edge in one 50 ps step, which moved a flip by 0.1 mV and stopped one transient in
* 20 samples with a timestep too small.
vckd ckds 0 pwl(0 0 0.01n 0 0.05n {vdd} 0.2n {vdd} 0.24n 0 0.7n 0 0.74n {vdd} 1.2n {vdd} 1.24n 0 1.7n 0 1.74n {vdd})
vckdb ckdbs 0 pwl(0 0 0.2n 0 0.24n {vdd} 0.7n {vdd} 0.74n 0 1.2n 0 1.24n {vdd} 1.7n {vdd} 1.74n 0)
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

* Every operating point of this deck fails the direct Newton attempt, and gmin stepping takes
* three to four times as many iterations as source stepping at ff, so both are skipped.
.options noopiter gminsteps=0

.control
set noaskquit
option noinit
let vsup = @vdd[dc]
set vsup = $&vsup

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

 * DAC at code 32, and the CTLE DC gain from 1 mV on the line
 foreach k 4 3 2 1 0
  alter voff$k dc = 0
 end
 alter voff5 dc = $vsup
 destroy all
 op
 let mid = v(xfront.ctp) - v(xfront.ctn)
 set vmid = $&mid
 let lamid = 1000*(v(lap) - v(lan))
 set lamid = $&lamid
 alter vldp dc = 0.5m
 alter vldn dc = 0.5m
 destroy all
 op
 let gain = (v(xfront.ctp) - v(xfront.ctn) - $vmid)/1m
 set gain = $&gain
 echo "ctle_dc_gain_c{$boost} = $gain"
 alter vldp dc = 0
 alter vldn dc = 0

 * DAC at its ends, at the LA input
 foreach k 5 4 3 2 1 0
  alter voff$k dc = $vsup
 end
 destroy all
 op
 let up = 1000*(v(xfront.ctp) - v(xfront.ctn) - $vmid)
 set up = $&up
 foreach k 5 4 3 2 1 0
  alter voff$k dc = 0
 end
 destroy all
 op
 let down = 1000*($vmid - v(xfront.ctp) + v(xfront.ctn))
 set down = $&down
 let step = ($up + $down)/63
 echo "dac_up_c{$boost}_mv = $up"
 echo "dac_down_c{$boost}_mv = $down"
 echo "dac_step_c{$boost}_mv = $&step"

 * successive approximation from the MSB, once on each data slicer
 * The last three steps are nearly always near a flip, so they skip the operating point of
 * their own and go straight to a transient.
 * z0, z1: highest LA input (mV) where d0, d1 decided zero; o0, o1: lowest where one
 set z0 = -1000
 set z1 = -1000
 set o0 = 1000
 set o1 = 1000
 set idle = 1e6
 * each slicer's decisions in the first search, one bit of first0 or first1 a DAC bit (variables,
 * which destroy all keeps)
 set first0 = 0
 set first1 = 0
 foreach pass 0 1
 foreach k 5 4 3 2 1 0
  alter voff$k dc = 0
 end
 set code = 0
 * the second search is on the first's codes until d1 decides otherwise than d0
 set same = $pass
 foreach k 5 4 3 2 1 0
  alter voff$k dc = $vsup
  let trial = $code + 2^$k
  set trial = $&trial
  if $same = 1
   let one0 = floor($first0/2^$k) - 2*floor($first0/2^($k+1))
   let one1 = floor($first1/2^$k) - 2*floor($first1/2^($k+1))
   let agree = one0 eq one1
   set same = $&agree
  else
   set ran = 0
   if $k = 5
    let vla = 1000*$vmid
    let vlo = $lamid
   else
    if $k gt 2
     destroy all
     op
     let vla = 1000*(v(xfront.ctp) - v(xfront.ctn))
     let vlo = 1000*(v(lap) - v(lan))
    else
     let vla = 0
     let vlo = 0
    end
   end
   set vla = $&vla
   set vlo = $&vlo
   set s0 = -
   set s1 = -
   if abs($vlo) lt 100
    destroy all
    tran 50p 1.7n 0 50p
    set ran = 1
    let vla = 1000*(v(xfront.ctp)[0] - v(xfront.ctn)[0])
    let vlo = 1000*(v(lap)[0] - v(lan)[0])
    set vla = $&vla
    set vlo = $&vlo
    let sa0 = v(xfront.xsd0.op) - v(xfront.xsd0.on)
    let sa1 = v(xfront.xsd1.op) - v(xfront.xsd1.on)
    meas tran s0 find sa0 at=1.19n
    meas tran s1 find sa1 at=1.69n
    set s0 = $&s0
    set s1 = $&s1
   end
   if $ran = 1
    let one0 = $s0 gt 0
    let one1 = $s1 gt 0
   else
    let one0 = $vlo gt 0
    let one1 = $vlo gt 0
   end
   echo "decision c$boost search dac $trial aim_mv 0 vla_mv $vla la_mv $vlo s0 $s0 s1 $s1"
   if one0
    if $vla lt $o0
     set o0 = $vla
    end
   else
    if $vla gt $z0
     set z0 = $vla
    end
   end
   if one1
    if $vla lt $o1
     set o1 = $vla
    end
   else
    if $vla gt $z1
     set z1 = $vla
    end
   end
   if $pass = 0
    let bits = $first0 + one0*2^$k
    set first0 = $&bits
    let bits = $first1 + one1*2^$k
    set first1 = $&bits
   end
  end
  if $pass = 0
   let high = one0
  else
   let high = one1
  end
  if high
   alter voff$k dc = 0
  else
   set code = $trial
  end
 end
 if $pass = 0
  set first = $code
 else
  set second = $code
 end
 end

 * trim halfway between the two slicers' codes, rounded up
 let centre = floor(($first + $second + 1)/2)
 set code = $&centre
 foreach k 5 4 3 2 1 0
  let level = $vsup*(floor($code/2^$k) - 2*floor($code/2^($k+1)))
  alter voff$k dc = $&level
 end
 echo "trim_d0_c{$boost} = $first"
 echo "trim_d1_c{$boost} = $second"
 echo "trim_c{$boost} = $code"


 * idle LA input at the trim, from the search's own step where there was one
 if $idle gt 1e5
  destroy all
  op
  let vd = 1000*(v(xfront.ctp) - v(xfront.ctn))
  set idle = $&vd
 end
 let shift = $idle - 1000*$vmid
 echo "idle_c{$boost}_mv = $idle"
 echo "shift_c{$boost}_mv = $&shift"

 * brackets relative to the idle input
 let lo0 = $z0 - $idle
 let hi0 = $o0 - $idle
 let lo1 = $z1 - $idle
 let hi1 = $o1 - $idle
 set lo0 = $&lo0
 set hi0 = $&hi0
 set lo1 = $&lo1
 set hi1 = $&hi1

 * bisection of the wider bracket on a DC line level
 * A missing side is sought 4 mV beyond the other. A probe that one slicer alone needs stops
 * after that slicer's decision, and for d1 the two clocks swap.
 repeat 12
  let w0 = $hi0 - $lo0
  let w1 = $hi1 - $lo1
  if w0 le 0.24
   if w1 le 0.24
    break
   end
  end
  let pick1 = w1 gt w0
  if pick1
   let target = ($lo1 + $hi1)/2
   if $lo1 lt -500
    let target = $hi1 - 4
   end
   if $hi1 gt 500
    let target = $lo1 + 4
   end
  else
   let target = ($lo0 + $hi0)/2
   if $lo0 lt -500
    let target = $hi0 - 4
   end
   if $hi0 gt 500
    let target = $lo0 + 4
   end
  end
  let need0 = 1 - pick1 + (w0 gt 0.24)*(target gt $lo0)*(target lt $hi0)
  let need1 = pick1 + (w1 gt 0.24)*(target gt $lo1)*(target lt $hi1)
  set target = $&target
  set need0 = $&need0
  set need1 = $&need1
  let line = $target/(2000*$gain)
  alter vldp dc = $&line
  alter vldn dc = $&line
  destroy all
  set s0 = -
  set s1 = -
  if $need0 gt 0
   if $need1 gt 0
    tran 50p 1.7n 0 50p
    let sa0 = v(xfront.xsd0.op) - v(xfront.xsd0.on)
    let sa1 = v(xfront.xsd1.op) - v(xfront.xsd1.on)
    meas tran s0 find sa0 at=1.19n
    meas tran s1 find sa1 at=1.69n
    set s0 = $&s0
    set s1 = $&s1
   else
    tran 50p 1.2n 0 50p
    let sa0 = v(xfront.xsd0.op) - v(xfront.xsd0.on)
    meas tran s0 find sa0 at=1.19n
    set s0 = $&s0
   end
  else
   alter @vckd[pwl] = [ 0 0 0.2n 0 0.24n $vsup 0.7n $vsup 0.74n 0 1.2n 0 1.24n $vsup 1.7n $vsup 1.74n 0 ]
   alter @vckdb[pwl] = [ 0 0 0.01n 0 0.05n $vsup 0.2n $vsup 0.24n 0 0.7n 0 0.74n $vsup 1.2n $vsup 1.24n 0 1.7n 0 1.74n $vsup ]
   tran 50p 1.2n 0 50p
   let sa1 = v(xfront.xsd1.op) - v(xfront.xsd1.on)
   meas tran s1 find sa1 at=1.19n
   set s1 = $&s1
   alter @vckd[pwl] = [ 0 0 0.01n 0 0.05n $vsup 0.2n $vsup 0.24n 0 0.7n 0 0.74n $vsup 1.2n $vsup 1.24n 0 1.7n 0 1.74n $vsup ]
   alter @vckdb[pwl] = [ 0 0 0.2n 0 0.24n $vsup 0.7n $vsup 0.74n 0 1.2n 0 1.24n $vsup 1.7n $vsup 1.74n 0 ]
  end
  let vla = 1000*(v(xfront.ctp)[0] - v(xfront.ctn)[0])
  let vlo = 1000*(v(lap)[0] - v(lan)[0])
  let offset = vla - $idle
  echo "decision c$boost probe dac $code aim_mv $target vla_mv $&vla la_mv $&vlo s0 $s0 s1 $s1"
  if $need0 gt 0
   if $s0 gt 0
    if offset lt $hi0
     set hi0 = $&offset
    end
   else
    if offset gt $lo0
     set lo0 = $&offset
    end
   end
  end
  if $need1 gt 0
   if $s1 gt 0
    if offset lt $hi1
     set hi1 = $&offset
    end
   else
    if offset gt $lo1
     set lo1 = $&offset
    end
   end
  end
 end
 alter vldp dc = 0
 alter vldn dc = 0
end
.endc

.end
