la response and limiting swing, driven by the ctle, and saturation headroom

.include ../spice/ctle.sp
.param bv=0 rtx=50 vdiff=0 dhv=1 dlv=0

* bias
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* supplies, the la on its own source for its current
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}

* bench transmitter, 50 ohm a side at 0.85 V common mode, 1 GHz square of 160 mVppd open circuit
vtxp txp 0 dc {0.85 + vdiff} ac 0.5 pulse({0.85 - 0.04} {0.85 + 0.04} 0.2n 40p 40p 460p 1n)
vtxn txn 0 dc {0.85 - vdiff} ac -0.5 pulse({0.85 + 0.04} {0.85 - 0.04} 0.2n 40p 40p 460p 1n)
rtxp txp rxp {rtx}
rtxn txn rxn {rtx}

* termination, ctle at code 0 and dac at code 32, so the la sees the ctle's own output common mode and resistance
xterm rxp rxn vdd 0 rx_term
vb b 0 {vdd*bv}
xctle rxp rxn inp inn b b b vbn vdd 0 ctle
vdh dh 0 {vdd*dhv}
vdl dl 0 {vdd*dlv}
xdac inp inn dh dl dl dl dl dl vbn vdd 0 offset_dac
cwin1 inp 0 10f
cwin2 inn 0 10f

xla inp inn outp outn vbn vdda 0 la

* four slicers with the clock held high, where their inputs load most
xsd0 outp outn vdd sd0q sd0qb vdd 0 slicer
xsd1 outp outn vdd sd1q sd1qb vdd 0 slicer
xse0 outp outn vdd se0q se0qb vdd 0 slicer
xse1 outp outn vdd se1q se1qb vdd 0 slicer

* lap/lan route to the slicers
cwout1 outp 0 20f
cwout2 outn 0 20f

* Saturation replicas: one device of each watched kind (tails M3 M6 M9 M12 M13, active-feedback
* pair M7 M8, negative-capacitance pair M10 M11) at one finger of its size, its terminals copied
* by ideal sources from the cell's own nets, so that vds and vdsat come from the model at the
* cell's operating point. An extracted netlist numbers its devices, so they can't be read there.
* The finger sizes follow cells/la_cell.sch.
.subckt la_sat s1 s2 sf sa sb tx ty x y op on vbl
bg g 0 v=v(vbl)
bx gx 0 v=v(x)
by gy 0 v=v(y)
bop gop 0 v=v(op)
bon gon 0 v=v(on)
b1 d1 0 v=v(s1)
b2 d2 0 v=v(s2)
bf df 0 v=v(sf)
ba da 0 v=v(sa)
bb db 0 v=v(sb)
btx dtx 0 v=v(tx)
bty dty 0 v=v(ty)
xm3 d1 g 0 0 sg13_lv_nmos w=16u l=0.5u ng=1
xm6 d2 g 0 0 sg13_lv_nmos w=16u l=0.5u ng=1
xm9 df g 0 0 sg13_lv_nmos w=13u l=0.5u ng=1
xm12 da g 0 0 sg13_lv_nmos w=16u l=0.5u ng=1
xm13 db g 0 0 sg13_lv_nmos w=16u l=0.5u ng=1
xm7 dty gop df 0 sg13_lv_nmos w=3u l=0.13u ng=1
xm8 dtx gon df 0 sg13_lv_nmos w=3u l=0.13u ng=1
xm10 dtx gy da 0 sg13_lv_nmos w=4u l=0.35u ng=1
xm11 dty gx db 0 sg13_lv_nmos w=4u l=0.35u ng=1
.ends
xsat1 xla.x1.s1 xla.x1.s2 xla.x1.sf xla.x1.sa xla.x1.sb xla.x1.tx xla.x1.ty xla.x1.x xla.x1.y
+ xla.mid1p xla.mid1n xla.x1.vbl la_sat
xsat2 xla.x2.s1 xla.x2.s2 xla.x2.sf xla.x2.sa xla.x2.sb xla.x2.tx xla.x2.ty xla.x2.x xla.x2.y
+ xla.mid2p xla.mid2n xla.x2.vbl la_sat
xsat3 xla.x3.s1 xla.x3.s2 xla.x3.sf xla.x3.sa xla.x3.sb xla.x3.tx xla.x3.ty xla.x3.x xla.x3.y
+ outp outn xla.x3.vbl la_sat

.control

* saturation headroom of the tails, the active-feedback pairs and the negative-capacitance pairs
* with the ctle at codes 0 and 7 and the dac at codes 0, 32 and 63: line idle, and a long run at +-0.39 V on the pad
let worst = 1e6
let reads = 0
set worstdev = none
foreach code 0 7
 foreach dac 0 32 63
  foreach case 0 1 -1
   alterparam bv = {$code/7}
   alterparam dhv = {floor($dac/32)}
   alterparam dlv = {floor($dac/63)}
   if $case = 0
    alterparam rtx = 1e9
    alterparam vdiff = 0
   else
    alterparam rtx = 50
    alterparam vdiff = {0.39*$case}
   end
   reset
   op
   let pad = 1000*(v(rxp) - v(rxn))
   let incm = (v(inp) + v(inn))/2
   echo "ctle code $code, dac code $dac, pad $&pad mV, la input common mode $&incm V"
   foreach cell 1 2 3
    foreach dev xm3 xm6 xm9 xm12 xm13 xm7 xm8 xm10 xm11
     unlet vds vdsat margin
     let vds = @n.xsat{$cell}.{$dev}.nsg13_lv_nmos[vds]
     let vdsat = @n.xsat{$cell}.{$dev}.nsg13_lv_nmos[vdss]
     let margin = 1000*(vds - vdsat)
     let reads = reads + (vdsat gt 0.02)*(vds gt 0)*(margin gt -1000)
     if margin lt worst
      let worst = margin
      set worstdev = "$dev of la cell $cell with the ctle at code $code, dac code $dac, pad $&pad mV"
     end
    end
   end
  end
 end
end
alterparam bv = 0
alterparam dhv = 1
alterparam dlv = 0
alterparam rtx = 50
alterparam vdiff = 0
reset

* every device read in all 18 cases, or no figure
if reads = 486
 echo "least saturation margin at $worstdev"
 echo "tail_margin_mv = $&worst"
else
 echo "saturation margin read from $&reads of 486 devices, figure void"
end

op
let la_ma = -1000*i(vdda)
let cell_ma = la_ma/3
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
echo "la_ma = $&la_ma"
echo "cell_ma = $&cell_ma"
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"

* chain and middle cell response, from the la input
ac dec 100 10meg 40g
let gain = db(v(outp,outn)/v(inp,inn))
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

* settled levels of the limited output, three periods, after the 0.2 ns of ctle and la delay
* (10 ps steps read 881.9 mVppd at tt where 2 ps steps read 880.3, in 37 % less run time)
tran 10p 6n
let vd = v(outp,outn)
let vi = v(inp,inn)
meas tran inpp pp vi from=2.5n to=5.5n
meas tran hi1 avg vd from=2.72n to=2.9n
meas tran hi2 avg vd from=3.72n to=3.9n
meas tran hi3 avg vd from=4.72n to=4.9n
meas tran lo1 avg vd from=3.22n to=3.4n
meas tran lo2 avg vd from=4.22n to=4.4n
meas tran lo3 avg vd from=5.22n to=5.4n
let in_mvpp = 1000*inpp
echo "la input $&in_mvpp mVppd"
let swing = 1000*((hi1 + hi2 + hi3) - (lo1 + lo2 + lo3))/3
echo "swing_mvppd = $&swing"
.endc
.end
