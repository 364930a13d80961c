slicer input offset with mismatch, one slicer on the edge clock driver

* The flip is bisected on a DC differential input, one short transient a probe. Each probe
* takes the slicer's second evaluation, because the first one after the operating point
* starts from a fully reset latch. The decision is read as the sign across the StrongARM
* outputs 30 ps before the driver's input falls, still inside the high phase of clk.
* benches/slicer_offset.py (post) checks the probes and prints the offset.

* LA output common mode at tt, from the front end operating point
.param vcm = 0.934

* supply
vdd vdd 0 {vdd}

* DC input about the common mode, through the LA output cell's load resistors
vcm cm 0 {vcm}
vidp sp cm 0
vidn cm sn 0
xrsp sp inp 0 rppd w=1e-6 l=1.9e-6 m=1 b=0
xrsn sn inn 0 rppd w=1e-6 l=1.9e-6 m=1 b=0

* last two stages of the interpolator's output driver, 40 ps edges into the first
vck cks 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)
xmn3 a3 cks 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xmp3 a3 cks vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xmnd clk a3 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
xmpd clk a3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 m=1
cwck clk 0 15f

xs inp inn clk q qb vdd 0 slicer

* demux input on q
xldp ql q vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xldn ql q 0 0 sg13_lv_nmos w=0.4u l=0.13u
cwq q 0 5f

.control
set noaskquit
option noinit

* probe at both ends of the range, then bisect to 0.05 mV
* lo, hi: highest input (mV) decided zero, lowest decided one
set lo = -100
set hi = 100
set count = 0
repeat 14
 if $count = 0
  set vid = -100
 else
  if $count = 1
   set vid = 100
  else
   let width = $hi - $lo
   if width le 0.05
    break
   end
   let mid = ($lo + $hi)/2
   set vid = $&mid
  end
 end
 let half = $vid/2000
 alter vidp dc = $&half
 alter vidn dc = $&half
 destroy all
 set s = -
 tran 10p 1.8n 0 10p
 let sa = v(xs.op) - v(xs.on)
 meas tran s find sa at=1.77n
 set s = $&s
 echo "probe vid_mv $vid split $s"
 if $count gt 1
  if $s gt 0
   set hi = $vid
  else
   set lo = $vid
  end
 end
 let next = $count + 1
 set count = $&next
end
.endc

.end
