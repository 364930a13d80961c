Crossed corners
===============

The lane is signed off at three corners: tt (1.2 V, 27 C, typical passives), ss (1.14 V,
105 C, slow passives) and ff (1.26 V, 0 C, fast passives). The specification's ranges also
allow the crossings of those corners, so each block's shortest bench was run once at four more
corners, outside CI. They are defined in ``benches/crossed.toml``, and ``make crossed`` runs
every bench at every one of them.

============ ======= ======== ======= ===========
Corner       Process Supply   Temp    Passives
============ ======= ======== ======= ===========
ss_cold      ss      1.14 V   0 C     slow (wcs)
ff_hot_low   ff      1.14 V   105 C   fast (bcs)
ss_bcs       ss      1.14 V   105 C   fast (bcs)
ff_wcs       ff      1.26 V   0 C     slow (wcs)
============ ======= ======== ======= ===========

Every figure below is from the schematic. The CTLE and LA benches cover rx_term, bias,
ctle_stage and la_cell. The interpolator bench covers pi at its real loads (slicers, demux and
divider). The offset bench covers offset_dac and the data slicers in the whole front end.

CTLE and LA
-----------

Each bench was run once at each corner with ``signoff sim benches/crossed.toml ctle`` and
``... la``. The tt, ss and ff lines are from the same benches at the signed-off corners.

============ ============ ========== ========== ======= ====== ======= ======== ==========
Corner       Boost min /  Steps not  CTLE tail  LA gain LA BW  Peaking Swing    LA tail
             max (dB)     rising     margin     (dB)    (GHz)  (dB)    (mVppd)  margin
============ ============ ========== ========== ======= ====== ======= ======== ==========
tt           0.35 / 17.41 0          97 mV      29.6    2.92   0.07    1122     130 mV
ss           0.60 / 16.82 0          65 mV      26.9    2.53   0.16    1058     70 mV
ff           0.12 / 17.10 0          130 mV     31.5    3.26   0.02    1226     174 mV
ss_cold      0.65 / 18.00 0          65 mV      29.9    2.75   0.18    968      105 mV
ff_hot_low   0.19 / 15.65 0          136 mV     25.9    2.76   0.01    1126     111 mV
ss_bcs       0.35 / 14.86 0          81 mV      22.2    2.58   0.04    891      133 mV
ff_wcs       0.38 / 19.35 0          114 mV     35.0    3.35   0.26    1408     96 mV
============ ============ ========== ========== ======= ====== ======= ======== ==========

Every row holds at every crossed corner. One miss was mended on the way: right after the
tail-headroom repair the LA chain gain at ss_bcs was 16.5 dB (19.9 dB in the first design),
because the low-resistance passives cut the load resistance. Wider pairs and 1.9-square loads
bring it to 22.2 dB.

Interpolator
------------

One turn of 64 code steps, the wrap included, in the lane's clock tree (both interpolators, the
slicers, the demuxes and the divider), ``signoff sim benches/crossed.toml pi``, with the bench of
commit 1b90135. The tt, ss and ff lines are from the same bench at the signed-off corners.

============ ========================= ========== =========== ========== ========
Corner       INL clkd / clkdb /        Steps not  Clock edges Shortest   Delay
             clke / clkeb (deg)        advancing  lost        pulse (ps) (ps)
============ ========================= ========== =========== ========== ========
tt           5.99 / 4.92 / 5.98 / 5.24 0          0           421        397
ss           6.70 / 4.74 / 6.94 / 4.73 0          0           299        554
ff           5.18 / 4.72 / 5.11 / 4.68 0          0           433        284
ss_cold      not read                  not read   **2**       251        not read
ff_hot_low   6.95 / 5.37 / 6.95 / 5.19 0          0           406        329
ss_bcs       6.86 / 4.60 / 6.83 / 4.63 0          0           309        523
ff_wcs       4.20 / 3.79 / 4.43 / 4.13 0          0           441        333
============ ========================= ========== =========== ========== ========

At ss_cold clkdb and clkeb each lose two rising edges a turn, and the phase tables cannot be read
where the edges are lost, so the INL is not measured there. The pi bench's own turn of the earlier
benches lost edges at the steps 7 to 8, 23 to 24, 39 to 40 and 55 to 56, where the eight-unit
weight group turns from I to Q, and at ss_cold the weights switch only about 40 ps before the
rising edge of clk. The select inverters are now sized with their weight groups (8, 4, 2 and 1
units), which mended ss_bcs and halved the loss at ss_cold (4 to 2 edges a turn). The remaining
fix is to time the weight switching further from the mixer's crossings at the slow corners. Until
then the ss_cold case stays on the pending list.

Offset trim
-----------

The offset bench was run with 20 mismatch samples at tt, ss and ff
(``signoff sim signoff/lane.toml offset --corner tt -j 2``, and the same for ss and ff) and with
two at each crossed corner (``signoff sim benches/crossed.toml offset --corner ss_cold --samples 2
-j 2``, and the same for the others), all on commit 9f13976. The DAC unit is set by vdd/2 over
an rppd segment, so the step follows the supply and not the resistor corner.

============ ======= ============= ============= ============= ==============
Corner       Samples Worst         DAC step      DAC step      DAC range up,
                     residual (mV) code 0 (mV)   code 7 (mV)   code 0 (mV)
============ ======= ============= ============= ============= ==============
tt           20      1.51          1.46 to 1.54  1.57 to 1.66  45.5 to 47.6
ss           20      1.56          1.33 to 1.40  1.43 to 1.52  41.5 to 43.4
ff           20      1.68          1.59 to 1.67  1.72 to 1.81  49.5 to 51.6
ss_cold      2       1.42          1.38 to 1.44  1.47 to 1.54  42.7 to 44.5
ff_hot_low   2       1.43          1.40 to 1.45  1.52 to 1.58  43.5 to 44.9
ss_bcs       2       **2.12**      1.38 to 1.43  1.47 to 1.52  42.9 to 44.3
ff_wcs       2       1.50          1.57 to 1.63  1.72 to 1.80  48.8 to 50.6
ss_high      2       1.63          1.51 to 1.56  1.64 to 1.70  46.7 to 48.3
============ ======= ============= ============= ============= ==============

The step now runs from 1.33 to 1.81 mV over every corner, against 1.34 to 2.20 mV when the unit
was mirrored from vbn, and the corners at 1.26 V have the largest steps. Over 20 samples the
offset before trim over the DAC half range, mean plus or minus 3 sigma, is -0.54 at tt, -0.55 at
ss and -0.53 at ff, and its sigma is 7.9, 7.2 and 8.3 mV.

At ss_bcs the residual misses by 0.12 mV in one sample, and the cause is not the step. At boost
code 7 d0 flips 2.12 mV below the trim and d1 0.47 mV above it, so the two data slicers differ
by 2.6 mV at the LA input, more than the 1.47 mV step, and a trim shared by both cannot split
that. The same bench with 20 samples (``--samples 20``) misses in four of them, by 2.01 to
2.94 mV, and no code shared by both slicers would hold them all (the best leaves 2.17 mV in
one). With ``--samples 20 --seed 2`` every sample holds (1.56 mV at most). The DAC of commit
5d7ae8f, whose unit was mirrored from vbn, missed in six of 40 on the same seeds (up to 3.18 mV),
so the miss is older than the new reference. The slicers' own offsets weigh more at ss_bcs
because the low-resistance passives cut the LA chain gain (22.2 dB against 26.9 dB at ss). The
case stays on the pending list until the data slicers' offsets at the LA input come down, or
each data slicer gets a trim of its own.
