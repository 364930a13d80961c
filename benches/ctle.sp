ctle boost at the eight codes, and tail headroom

.include ../spice/ctle.sp
.param b2v=0 b1v=0 b0v=0 rtx=50 vdiff=0 dhv=1 dlv=0

* bias
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* supplies, the ctle on its own source for its current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* bench transmitter, 50 ohm a side at 0.85 V common mode, and the termination
vinp srcp 0 dc {0.85 + vdiff} ac 0.5
vinn srcn 0 dc {0.85 - vdiff} ac -0.5
rinp srcp inp {rtx}
rinn srcn inn {rtx}
xterm inp inn vdd 0 rx_term

* boost code
vb2 b2 0 {vdd*b2v}
vb1 b1 0 {vdd*b1v}
vb0 b0 0 {vdd*b0v}

xctle inp inn outp outn b2 b1 b0 vbn vddc 0 ctle

* the LA chain as the load, its outputs on an estimated wire to the slicers
xla outp outn lap lan vbn vdd 0 la
cwla1 lap 0 20f
cwla2 lan 0 20f

* offset DAC, code 32 unless the headroom loop sets it
vdh dh 0 {vdd*dhv}
vdl dl 0 {vdd*dlv}
xdac outp outn dh dl dl dl dl dl vbn vddc 0 offset_dac

.control

* tail headroom at codes 0 and 7 with the dac at codes 0, 32 and 63: line idle, and a long run at +-0.39 V on the pad
let worst = 1e6
let reads = 0
set worstdev = none
foreach code 0 7
 foreach dac 0 32 63
  foreach case 0 1 -1
   let bit = $code/7
   alterparam b2v = $&bit
   alterparam b1v = $&bit
   alterparam b0v = $&bit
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
   let pad = 1000*(v(inp) - v(inn))
   let padcm = (v(inp) + v(inn))/2
   echo "code $code, dac code $dac, pad $&pad mV about $&padcm V"
   foreach dev xctle.x1.xm3 xctle.x1.xm4 xctle.x2.xm3 xctle.x2.xm4
    unlet vds vdsat margin
    let vds = @n.{$dev}.nsg13_lv_nmos[vds]
    let vdsat = @n.{$dev}.nsg13_lv_nmos[vdss]
    let margin = 1000*(vds - vdsat)
    let reads = reads + (vdsat gt 0.02)*(vds gt 0)*(margin gt -1000)
    echo "  $dev: vds $&vds V, vdsat $&vdsat V, margin $&margin mV"
    if margin lt worst
     let worst = margin
     set worstdev = "$dev at code $code, dac code $dac, pad $&pad mV"
    end
   end
  end
 end
end
alterparam rtx = 50
alterparam vdiff = 0
alterparam dhv = 1
alterparam dlv = 0

* every tail read in all 18 cases, or no figure
if reads = 72
 echo "least tail margin at $worstdev"
 echo "tail_margin_mv = $&worst"
else
 echo "tail margin read from $&reads of 72 tails, figure void"
end

* boost, referred to the pad
set nonmono = 0
set prev = -1000
foreach b2 0 1
 foreach b1 0 1
  foreach b0 0 1
   alterparam b2v = $b2
   alterparam b1v = $b1
   alterparam b0v = $b0
   reset
   op
   let code = 4*$b2 + 2*$b1 + $b0
   set code = "$&code"
   let idd = -1000*i(vddc)
   let cm = (v(outp) + v(outn))/2
   echo "code $code: ctle and dac supply $&idd mA, output common mode $&cm V"
   ac dec 40 1e6 1e10
   let h = mag((v(outp) - v(outn))/(v(inp) - v(inn)))

   * 1 MHz and 1 GHz are points 0 and 120 of the sweep
   let gdc = h[0]
   let gny = h[120]
   let gpk = vecmax(h)
   let fpk = vecmax(frequency * (h ge gpk))/1e9
   let f1 = frequency[120]/1e9
   let bdb = 20*log10(gny/gdc)
   let ddb = 20*log10(gdc)
   let pdb = 20*log10(gpk)
   let nydb = 20*log10(gny)
   echo "code $code: gain $&nydb dB at $&f1 GHz, peak $&pdb dB at $&fpk GHz"
   echo "boost_c{$code}_db = $&bdb"
   echo "dcgain_c{$code}_db = $&ddb"
   if $&bdb <= $prev
    let nm = $nonmono + 1
    set nonmono = "$&nm"
   end
   set prev = "$&bdb"
   if $code = 0
    set bmin = "$&bdb"
   end
   if $code = 7
    set bmax = "$&bdb"
   end
  end
 end
end
echo "boost_min_db = $bmin"
echo "boost_max_db = $bmax"
echo "nonmonotonic_codes = $nonmono"
.endc

.end
