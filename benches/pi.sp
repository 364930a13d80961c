pi interpolator phase sweep and code stepping

* supply the interpolator on its own source, and bias it from the bench reference
vdd vdd 0 {vdd}
vpi vddpi 0 {vdd}
iref vdd iref 50u
rref vdd iref 1meg
xb iref vbn vbp vdd 0 bias

* drive I and Q at 0.9 V common mode, 0.6 Vppd, 40 ps edges, 50 ohm a side
vckip sip 0 pulse(0.75 1.05 0.2n 40p 40p 460p 1n)
vckin sin 0 pulse(1.05 0.75 0.2n 40p 40p 460p 1n)
rckip sip ckip 50
rckin sin ckin 50
vckqp sqp 0 pulse(0.75 1.05 0.45n 40p 40p 460p 1n)
vckqn sqn 0 pulse(1.05 0.75 0.45n 40p 40p 460p 1n)
rckqp sqp ckqp 50
rckqn sqn ckqn 50

* step the Gray code every 4 ns through 4 turns, each turn 0.25 ns later in the clock period
* bit b arrives b x 12 ps late, 60 ps from g0 to g5
vg5 g5 0 pwl(
+ 0.000n {0*vdd} 144.060n {0*vdd} 144.110n {1*vdd} 272.060n {1*vdd} 272.110n {0*vdd} 408.310n {0*vdd}
+ 408.360n {1*vdd} 536.310n {1*vdd} 536.360n {0*vdd} 672.560n {0*vdd} 672.610n {1*vdd} 800.560n {1*vdd}
+ 800.610n {0*vdd} 936.810n {0*vdd} 936.860n {1*vdd} 1064.810n {1*vdd} 1064.860n {0*vdd}
+ )
vg4 g4 0 pwl(
+ 0.000n {0*vdd} 80.048n {0*vdd} 80.098n {1*vdd} 208.048n {1*vdd} 208.098n {0*vdd} 344.298n {0*vdd}
+ 344.348n {1*vdd} 472.298n {1*vdd} 472.348n {0*vdd} 608.548n {0*vdd} 608.598n {1*vdd} 736.548n {1*vdd}
+ 736.598n {0*vdd} 872.798n {0*vdd} 872.848n {1*vdd} 1000.798n {1*vdd} 1000.848n {0*vdd}
+ )
vg3 g3 0 pwl(
+ 0.000n {0*vdd} 48.036n {0*vdd} 48.086n {1*vdd} 112.036n {1*vdd} 112.086n {0*vdd} 176.036n {0*vdd}
+ 176.086n {1*vdd} 240.036n {1*vdd} 240.086n {0*vdd} 312.286n {0*vdd} 312.336n {1*vdd} 376.286n {1*vdd}
+ 376.336n {0*vdd} 440.286n {0*vdd} 440.336n {1*vdd} 504.286n {1*vdd} 504.336n {0*vdd} 576.536n {0*vdd}
+ 576.586n {1*vdd} 640.536n {1*vdd} 640.586n {0*vdd} 704.536n {0*vdd} 704.586n {1*vdd} 768.536n {1*vdd}
+ 768.586n {0*vdd} 840.786n {0*vdd} 840.836n {1*vdd} 904.786n {1*vdd} 904.836n {0*vdd} 968.786n {0*vdd}
+ 968.836n {1*vdd} 1032.786n {1*vdd} 1032.836n {0*vdd}
+ )
vg2 g2 0 pwl(
+ 0.000n {0*vdd} 32.024n {0*vdd} 32.074n {1*vdd} 64.024n {1*vdd} 64.074n {0*vdd} 96.024n {0*vdd}
+ 96.074n {1*vdd} 128.024n {1*vdd} 128.074n {0*vdd} 160.024n {0*vdd} 160.074n {1*vdd} 192.024n {1*vdd}
+ 192.074n {0*vdd} 224.024n {0*vdd} 224.074n {1*vdd} 256.024n {1*vdd} 256.074n {0*vdd} 296.274n {0*vdd}
+ 296.324n {1*vdd} 328.274n {1*vdd} 328.324n {0*vdd} 360.274n {0*vdd} 360.324n {1*vdd} 392.274n {1*vdd}
+ 392.324n {0*vdd} 424.274n {0*vdd} 424.324n {1*vdd} 456.274n {1*vdd} 456.324n {0*vdd} 488.274n {0*vdd}
+ 488.324n {1*vdd} 520.274n {1*vdd} 520.324n {0*vdd} 560.524n {0*vdd} 560.574n {1*vdd} 592.524n {1*vdd}
+ 592.574n {0*vdd} 624.524n {0*vdd} 624.574n {1*vdd} 656.524n {1*vdd} 656.574n {0*vdd} 688.524n {0*vdd}
+ 688.574n {1*vdd} 720.524n {1*vdd} 720.574n {0*vdd} 752.524n {0*vdd} 752.574n {1*vdd} 784.524n {1*vdd}
+ 784.574n {0*vdd} 824.774n {0*vdd} 824.824n {1*vdd} 856.774n {1*vdd} 856.824n {0*vdd} 888.774n {0*vdd}
+ 888.824n {1*vdd} 920.774n {1*vdd} 920.824n {0*vdd} 952.774n {0*vdd} 952.824n {1*vdd} 984.774n {1*vdd}
+ 984.824n {0*vdd} 1016.774n {0*vdd} 1016.824n {1*vdd} 1048.774n {1*vdd} 1048.824n {0*vdd}
+ )
vg1 g1 0 pwl(
+ 0.000n {0*vdd} 24.012n {0*vdd} 24.062n {1*vdd} 40.012n {1*vdd} 40.062n {0*vdd} 56.012n {0*vdd}
+ 56.062n {1*vdd} 72.012n {1*vdd} 72.062n {0*vdd} 88.012n {0*vdd} 88.062n {1*vdd} 104.012n {1*vdd}
+ 104.062n {0*vdd} 120.012n {0*vdd} 120.062n {1*vdd} 136.012n {1*vdd} 136.062n {0*vdd} 152.012n {0*vdd}
+ 152.062n {1*vdd} 168.012n {1*vdd} 168.062n {0*vdd} 184.012n {0*vdd} 184.062n {1*vdd} 200.012n {1*vdd}
+ 200.062n {0*vdd} 216.012n {0*vdd} 216.062n {1*vdd} 232.012n {1*vdd} 232.062n {0*vdd} 248.012n {0*vdd}
+ 248.062n {1*vdd} 264.012n {1*vdd} 264.062n {0*vdd} 288.262n {0*vdd} 288.312n {1*vdd} 304.262n {1*vdd}
+ 304.312n {0*vdd} 320.262n {0*vdd} 320.312n {1*vdd} 336.262n {1*vdd} 336.312n {0*vdd} 352.262n {0*vdd}
+ 352.312n {1*vdd} 368.262n {1*vdd} 368.312n {0*vdd} 384.262n {0*vdd} 384.312n {1*vdd} 400.262n {1*vdd}
+ 400.312n {0*vdd} 416.262n {0*vdd} 416.312n {1*vdd} 432.262n {1*vdd} 432.312n {0*vdd} 448.262n {0*vdd}
+ 448.312n {1*vdd} 464.262n {1*vdd} 464.312n {0*vdd} 480.262n {0*vdd} 480.312n {1*vdd} 496.262n {1*vdd}
+ 496.312n {0*vdd} 512.262n {0*vdd} 512.312n {1*vdd} 528.262n {1*vdd} 528.312n {0*vdd} 552.512n {0*vdd}
+ 552.562n {1*vdd} 568.512n {1*vdd} 568.562n {0*vdd} 584.512n {0*vdd} 584.562n {1*vdd} 600.512n {1*vdd}
+ 600.562n {0*vdd} 616.512n {0*vdd} 616.562n {1*vdd} 632.512n {1*vdd} 632.562n {0*vdd} 648.512n {0*vdd}
+ 648.562n {1*vdd} 664.512n {1*vdd} 664.562n {0*vdd} 680.512n {0*vdd} 680.562n {1*vdd} 696.512n {1*vdd}
+ 696.562n {0*vdd} 712.512n {0*vdd} 712.562n {1*vdd} 728.512n {1*vdd} 728.562n {0*vdd} 744.512n {0*vdd}
+ 744.562n {1*vdd} 760.512n {1*vdd} 760.562n {0*vdd} 776.512n {0*vdd} 776.562n {1*vdd} 792.512n {1*vdd}
+ 792.562n {0*vdd} 816.762n {0*vdd} 816.812n {1*vdd} 832.762n {1*vdd} 832.812n {0*vdd} 848.762n {0*vdd}
+ 848.812n {1*vdd} 864.762n {1*vdd} 864.812n {0*vdd} 880.762n {0*vdd} 880.812n {1*vdd} 896.762n {1*vdd}
+ 896.812n {0*vdd} 912.762n {0*vdd} 912.812n {1*vdd} 928.762n {1*vdd} 928.812n {0*vdd} 944.762n {0*vdd}
+ 944.812n {1*vdd} 960.762n {1*vdd} 960.812n {0*vdd} 976.762n {0*vdd} 976.812n {1*vdd} 992.762n {1*vdd}
+ 992.812n {0*vdd} 1008.762n {0*vdd} 1008.812n {1*vdd} 1024.762n {1*vdd} 1024.812n {0*vdd} 1040.762n {0*vdd}
+ 1040.812n {1*vdd} 1056.762n {1*vdd} 1056.812n {0*vdd}
+ )
vg0 g0 0 pwl(
+ 0.000n {0*vdd} 20.000n {0*vdd} 20.050n {1*vdd} 28.000n {1*vdd} 28.050n {0*vdd} 36.000n {0*vdd}
+ 36.050n {1*vdd} 44.000n {1*vdd} 44.050n {0*vdd} 52.000n {0*vdd} 52.050n {1*vdd} 60.000n {1*vdd}
+ 60.050n {0*vdd} 68.000n {0*vdd} 68.050n {1*vdd} 76.000n {1*vdd} 76.050n {0*vdd} 84.000n {0*vdd}
+ 84.050n {1*vdd} 92.000n {1*vdd} 92.050n {0*vdd} 100.000n {0*vdd} 100.050n {1*vdd} 108.000n {1*vdd}
+ 108.050n {0*vdd} 116.000n {0*vdd} 116.050n {1*vdd} 124.000n {1*vdd} 124.050n {0*vdd} 132.000n {0*vdd}
+ 132.050n {1*vdd} 140.000n {1*vdd} 140.050n {0*vdd} 148.000n {0*vdd} 148.050n {1*vdd} 156.000n {1*vdd}
+ 156.050n {0*vdd} 164.000n {0*vdd} 164.050n {1*vdd} 172.000n {1*vdd} 172.050n {0*vdd} 180.000n {0*vdd}
+ 180.050n {1*vdd} 188.000n {1*vdd} 188.050n {0*vdd} 196.000n {0*vdd} 196.050n {1*vdd} 204.000n {1*vdd}
+ 204.050n {0*vdd} 212.000n {0*vdd} 212.050n {1*vdd} 220.000n {1*vdd} 220.050n {0*vdd} 228.000n {0*vdd}
+ 228.050n {1*vdd} 236.000n {1*vdd} 236.050n {0*vdd} 244.000n {0*vdd} 244.050n {1*vdd} 252.000n {1*vdd}
+ 252.050n {0*vdd} 260.000n {0*vdd} 260.050n {1*vdd} 268.000n {1*vdd} 268.050n {0*vdd} 284.250n {0*vdd}
+ 284.300n {1*vdd} 292.250n {1*vdd} 292.300n {0*vdd} 300.250n {0*vdd} 300.300n {1*vdd} 308.250n {1*vdd}
+ 308.300n {0*vdd} 316.250n {0*vdd} 316.300n {1*vdd} 324.250n {1*vdd} 324.300n {0*vdd} 332.250n {0*vdd}
+ 332.300n {1*vdd} 340.250n {1*vdd} 340.300n {0*vdd} 348.250n {0*vdd} 348.300n {1*vdd} 356.250n {1*vdd}
+ 356.300n {0*vdd} 364.250n {0*vdd} 364.300n {1*vdd} 372.250n {1*vdd} 372.300n {0*vdd} 380.250n {0*vdd}
+ 380.300n {1*vdd} 388.250n {1*vdd} 388.300n {0*vdd} 396.250n {0*vdd} 396.300n {1*vdd} 404.250n {1*vdd}
+ 404.300n {0*vdd} 412.250n {0*vdd} 412.300n {1*vdd} 420.250n {1*vdd} 420.300n {0*vdd} 428.250n {0*vdd}
+ 428.300n {1*vdd} 436.250n {1*vdd} 436.300n {0*vdd} 444.250n {0*vdd} 444.300n {1*vdd} 452.250n {1*vdd}
+ 452.300n {0*vdd} 460.250n {0*vdd} 460.300n {1*vdd} 468.250n {1*vdd} 468.300n {0*vdd} 476.250n {0*vdd}
+ 476.300n {1*vdd} 484.250n {1*vdd} 484.300n {0*vdd} 492.250n {0*vdd} 492.300n {1*vdd} 500.250n {1*vdd}
+ 500.300n {0*vdd} 508.250n {0*vdd} 508.300n {1*vdd} 516.250n {1*vdd} 516.300n {0*vdd} 524.250n {0*vdd}
+ 524.300n {1*vdd} 532.250n {1*vdd} 532.300n {0*vdd} 548.500n {0*vdd} 548.550n {1*vdd} 556.500n {1*vdd}
+ 556.550n {0*vdd} 564.500n {0*vdd} 564.550n {1*vdd} 572.500n {1*vdd} 572.550n {0*vdd} 580.500n {0*vdd}
+ 580.550n {1*vdd} 588.500n {1*vdd} 588.550n {0*vdd} 596.500n {0*vdd} 596.550n {1*vdd} 604.500n {1*vdd}
+ 604.550n {0*vdd} 612.500n {0*vdd} 612.550n {1*vdd} 620.500n {1*vdd} 620.550n {0*vdd} 628.500n {0*vdd}
+ 628.550n {1*vdd} 636.500n {1*vdd} 636.550n {0*vdd} 644.500n {0*vdd} 644.550n {1*vdd} 652.500n {1*vdd}
+ 652.550n {0*vdd} 660.500n {0*vdd} 660.550n {1*vdd} 668.500n {1*vdd} 668.550n {0*vdd} 676.500n {0*vdd}
+ 676.550n {1*vdd} 684.500n {1*vdd} 684.550n {0*vdd} 692.500n {0*vdd} 692.550n {1*vdd} 700.500n {1*vdd}
+ 700.550n {0*vdd} 708.500n {0*vdd} 708.550n {1*vdd} 716.500n {1*vdd} 716.550n {0*vdd} 724.500n {0*vdd}
+ 724.550n {1*vdd} 732.500n {1*vdd} 732.550n {0*vdd} 740.500n {0*vdd} 740.550n {1*vdd} 748.500n {1*vdd}
+ 748.550n {0*vdd} 756.500n {0*vdd} 756.550n {1*vdd} 764.500n {1*vdd} 764.550n {0*vdd} 772.500n {0*vdd}
+ 772.550n {1*vdd} 780.500n {1*vdd} 780.550n {0*vdd} 788.500n {0*vdd} 788.550n {1*vdd} 796.500n {1*vdd}
+ 796.550n {0*vdd} 812.750n {0*vdd} 812.800n {1*vdd} 820.750n {1*vdd} 820.800n {0*vdd} 828.750n {0*vdd}
+ 828.800n {1*vdd} 836.750n {1*vdd} 836.800n {0*vdd} 844.750n {0*vdd} 844.800n {1*vdd} 852.750n {1*vdd}
+ 852.800n {0*vdd} 860.750n {0*vdd} 860.800n {1*vdd} 868.750n {1*vdd} 868.800n {0*vdd} 876.750n {0*vdd}
+ 876.800n {1*vdd} 884.750n {1*vdd} 884.800n {0*vdd} 892.750n {0*vdd} 892.800n {1*vdd} 900.750n {1*vdd}
+ 900.800n {0*vdd} 908.750n {0*vdd} 908.800n {1*vdd} 916.750n {1*vdd} 916.800n {0*vdd} 924.750n {0*vdd}
+ 924.800n {1*vdd} 932.750n {1*vdd} 932.800n {0*vdd} 940.750n {0*vdd} 940.800n {1*vdd} 948.750n {1*vdd}
+ 948.800n {0*vdd} 956.750n {0*vdd} 956.800n {1*vdd} 964.750n {1*vdd} 964.800n {0*vdd} 972.750n {0*vdd}
+ 972.800n {1*vdd} 980.750n {1*vdd} 980.800n {0*vdd} 988.750n {0*vdd} 988.800n {1*vdd} 996.750n {1*vdd}
+ 996.800n {0*vdd} 1004.750n {0*vdd} 1004.800n {1*vdd} 1012.750n {1*vdd} 1012.800n {0*vdd} 1020.750n {0*vdd}
+ 1020.800n {1*vdd} 1028.750n {1*vdd} 1028.800n {0*vdd} 1036.750n {0*vdd} 1036.800n {1*vdd} 1044.750n {1*vdd}
+ 1044.800n {0*vdd} 1052.750n {0*vdd} 1052.800n {1*vdd} 1060.750n {1*vdd} 1060.800n {0*vdd}
+ )

* load clk and clkb as the data interpolator
xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 clk clkb vbn vbp vddpi 0 pi
cwclk clk 0 60f
cwclkb clkb 0 60f

.control
save v(clk) v(clkb) v(ckip) v(ckin) v(vdd) i(vpi)
tran 20p 1075.00n
let vi = v(ckip) - v(ckin)
let vh = vecmax(v(vdd)) / 2
let period = 1n
let tstep = 4.0n
let tturn = 264.25n
let t0 = 16.0n

* read the supply current of the interpolator alone
let tz = 1075.00n
meas tran iavg avg i(vpi) from=5n to=$&tz > /dev/null
let idd = -1000 * iavg

let worst_inl = 0
let worst_fall = 0
let worst_mono = 0
let worst_lost = 0
let worst_duty = 50
let worst_latency = 0
let broken = 0
let delay0 = 0
let ph = vector(65)
let pf = vector(65)
let x = vector(64)
let j = 0
while j < 4
  let start = t0 + j * tturn

  * measure the rising and falling phase of each code against the I input 1 ns after the next code
  * arrives, when the code is settled and the next one is still in the synchroniser
  let c = 0
  while c < 65
    let ta = start + (c + 1) * tstep + 1n
    meas tran te when v(clk)=$&vh rise=1 td=$&ta > /dev/null
    let tb = te - period
    meas tran ti when vi=0 rise=1 td=$&tb > /dev/null
    meas tran tf when v(clk)=$&vh fall=1 td=$&te > /dev/null
    meas tran tn when v(clk)=$&vh rise=1 td=$&tf > /dev/null
    if te < ta - 20p
      let broken = 1
      echo "diag early $&c $&te $&ta"
    end
    if te > ta + 2n
      let broken = 1
      echo "diag late $&c $&te $&ta"
    end
    let ph[c] = (te - ti) / period * 360
    let pf[c] = (tf - ti) / period * 360
    let duty = (tf - te) / (tn - te) * 100
    if abs(duty - 50) > abs(worst_duty - 50)
      let worst_duty = duty
    end
    if j = 0
      if c = 0
        let delay0 = (te - ti) * 1e12
      end
    end
    let c = c + 1
  end

  * unwrap both phases along the codes
  let c = 1
  while c < 65
    let prev = ph[c - 1]
    let now = ph[c]
    while now < prev - 180
      let now = now + 360
    end
    while now > prev + 180
      let now = now - 360
    end
    let ph[c] = now
    let prev = pf[c - 1]
    let now = pf[c]
    while now < prev - 180
      let now = now + 360
    end
    while now > prev + 180
      let now = now - 360
    end
    let pf[c] = now
    let c = c + 1
  end

  * take the INL against the best-fit line over codes 0 to 63
  let y = ph[0,63]
  let xm = mean(x)
  let slope = mean((x - xm) * (y - mean(y))) / mean((x - xm) * (x - xm))
  let inl = vecmax(abs(y - mean(y) - slope * (x - xm)))
  if inl > worst_inl
    let worst_inl = inl
  end
  let y = pf[0,63]
  let slope = mean((x - xm) * (y - mean(y))) / mean((x - xm) * (x - xm))
  let inl = vecmax(abs(y - mean(y) - slope * (x - xm)))
  if inl > worst_fall
    let worst_fall = inl
  end

  * count steps that do not advance, wrap included
  let d = ph[1,64] - ph[0,63]
  let mono = 64 * mean(d le 0)
  if mono > worst_mono
    let worst_mono = mono
  end

  * count rising edges over the turn against the input periods less one, and narrow pulses
  let ta = start + 1n
  meas tran tfirst when v(clk)=$&vh rise=1 td=$&ta > /dev/null
  let ta = start + 64 * tstep + 5n
  meas tran tlast when v(clk)=$&vh rise=1 td=$&ta > /dev/null
  let expected = floor((tlast - tfirst) / period + 0.5) - 1
  let edges = 0
  let narrow = 0
  let t = tfirst
  while t < tlast - 1p
    meas tran tf when v(clk)=$&vh fall=1 td=$&t > /dev/null
    meas tran tr when v(clk)=$&vh rise=1 td=$&tf > /dev/null
    if tf - t < 250p
      let narrow = narrow + 1
    end
    if tr - tf < 250p
      let narrow = narrow + 1
    end
    let edges = edges + 1
    let t = tr
  end
  let lost = abs(edges - expected) + narrow
  if lost > worst_lost
    let worst_lost = lost
  end

  * count own-clock edges from the first code step to the first moved edge
  let ta = start + tstep
  let k = 0
  let moved = 0
  while moved = 0
    meas tran te when v(clk)=$&vh rise=1 td=$&ta > /dev/null
    let tb = te - period
    meas tran ti when vi=0 rise=1 td=$&tb > /dev/null
    let now = (te - ti) / period * 360
    let k = k + 1
    if abs(now - ph[0]) > 2.8
      if abs(now - ph[0] - 360) > 2.8
        let moved = 1
      end
    end
    if k > 8
      let moved = 1
    end
    let ta = te
  end
  if k > worst_latency
    let worst_latency = k
  end

  let j = j + 1
end

* void every figure when the clock stopped or an edge fell outside its window
if broken = 1
  let worst_inl = 1000
  let worst_mono = 64
  let worst_lost = 1000
end

echo "inl_deg = $&worst_inl"
echo "nonmonotonic_steps = $&worst_mono"
echo "clock_edges_lost = $&worst_lost"
echo "fall_inl_deg = $&worst_fall"
echo "duty_pct = $&worst_duty"
echo "delay_ps = $&delay0"
echo "latency_cycles = $&worst_latency"
echo "idd_ma = $&idd"
.endc

.end
