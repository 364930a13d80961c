ctle boost at the eight codes

.include ../spice/ctle.sp
.param b2v=0 b1v=0 b0v=0

* bias
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vbn vbp vdd 0 bias

* supplies, the ctle on its own source for its current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* 50 ohm differential source at the rx_term common mode
vinp srcp 0 dc 0.85 ac 0.5
vinn srcn 0 dc 0.85 ac -0.5
rinp srcp inp 50
rinn srcn inn 50

* boost code
vb2 b2 0 {vdd*b2v}
vb1 b1 0 {vdd*b1v}
vb0 b0 0 {vdd*b0v}

xctle inp inn outp outn b2 b1 b0 vbn vddc 0 ctle

* first LA cell as the load, its own outputs on an estimated wire
xla outp outn lap lan vbn vdd 0 la_cell
cwla1 lap 0 20f
cwla2 lan 0 20f

* offset DAC at code 32
xdac outp outn vddc 0 0 0 0 0 vbn vddc 0 offset_dac

.control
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
   let h = mag(v(outp) - v(outn))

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
