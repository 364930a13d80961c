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

The table above is from the interpolator before commit e31c3cc. At ss_cold clkdb and clkeb each
lost two rising edges a turn at the steps where the eight-unit weight group turns from I to Q,
so the phase tables could not be read there. The register of the eight-unit group drove eight
times the load of the one-unit register, its select line switched up to 300 ps after the small
groups' lines, and it switched right on the mixer's crossing for clkb's rising edge. From commit
e31c3cc each weight register is as wide as its group, and a probe of the 7-8-7 steps at ss_cold
keeps every edge. The turn at every corner of this table is still to be rerun on that commit,
and the ss_cold case stays on the pending list until it is.

Where the weights switch, from a probe of the steps 7, 8, 7, 8, 7, 8, 9 and 8 in the lane's clock
tree, measured on the data interpolator as the time from the mixer's rising crossing to the select
lines' mid-rail crossings (the medians of the 1-unit and 8-unit groups' sel and seln lines).

============ ====================== ======================
Corner       Before e31c3cc (ps)    From e31c3cc (ps)
============ ====================== ======================
tt           913 to 1036            905 to 957
ff           765 to 866             not run
ss_cold      206 to 499             196 to 328
============ ====================== ======================

A rise and a fall of the mixer are 500 ps apart, so switching midway lies 250 ps after either.
At tt the weights switch within 95 ps of the mixer's rising crossing, before and after the fix,
and no tap suits tt, ff and ss_cold together (Design notes, Phase interpolator). The ss corner was not
probed.

Offset trim
-----------

Two mismatch samples at each corner, ``signoff sim benches/crossed.toml offset --samples 2``,
with the bisection search of commit b7805c5 on the current front end.

============ ================ ============== ===========
Corner       Residual (mV)    DAC step code  DAC range
                              0 / 7 (mV)     up (mV)
============ ================ ============== ===========
ss_cold      1.55 to 1.74     1.78 / 1.92    55 to 56
ff_hot_low   0.09 to 1.19     1.41 / 1.53    43 to 44
ss_bcs       0.91 to 1.11     1.34 / 1.43    41 to 42
ff_wcs       1.86 to **2.12** 2.00 / 2.20    62 to 63
============ ================ ============== ===========

At ff_wcs the residual misses by 0.12 mV in one sample. The DAC step at code 7 is 2.2 mV there,
so a trim that stops one whole step below the flip of the slicer that flips last leaves more than
2 mV. The ramp bench gave 2.29 mV on the same sample, so the miss is the design's and not the
bench's. The case stays on the pending list until the step at fast transistors with wcs passives
is reduced.
