Crossed corners
===============

The lane configuration (``signoff/lane.toml``) holds four corners: tt (1.2 V, 27 C, typical
passives), ss (1.14 V, 105 C, slow passives), ff (1.26 V, 0 C, fast passives) and ss_cold (ss,
1.14 V, 0 C, slow passives). The lane fails at ss_cold, because the interpolator does not start
there, so the lane cannot lock (signoff/pending). The specification's ranges also allow other
crossings of those corners, so each block's bench was run once at more corners, outside CI.
They are defined in ``benches/crossed.toml``, and ``make crossed`` runs the ctle, la, model and
offset benches at every one of them and the whole lane at ss_bcs. The ss_cold figures below are
from runs made when ss_cold was one of the crossed corners.

============ ======= ======== ======= ===========
Corner       Process Supply   Temp    Passives
============ ======= ======== ======= ===========
ss_cold      ss      1.14 V   0 C     slow (wcs), in the lane configuration
ff_hot_low   ff      1.14 V   105 C   fast (bcs)
ss_bcs       ss      1.14 V   105 C   fast (bcs)
ff_wcs       ff      1.26 V   0 C     slow (wcs)
ss_high      ss      1.26 V   105 C   slow (wcs)
============ ======= ======== ======= ===========

The figures below are from the schematic except the last LA table and the last offset figures,
which are on the LA chain extracted from its layout. The CTLE and LA benches cover rx_term, bias,
ctle_stage and the LA chain (la_cell and la_cell_out). The model bench's code sweep covers pi at its real loads
(slicers, demux and divider). The offset bench covers offset_dac and the data slicers in the whole front end.

CTLE and LA
-----------

Each bench was run once at each corner, with ``signoff sim signoff/lane.toml ctle --corner C``
and ``... la --corner C`` at tt, ss and ff, and with ``signoff sim benches/crossed.toml ctle
--corner C`` and ``... la --corner C`` at the crossed corners, ss_high (ss at 1.26 V and 105 C)
among them. The first table is from commit 5d7ae8f, before the bias copies were stacked.

============ ============= ========== ========== ======= ====== ======= ======== =========== =======
Corner       Boost min /   Steps not  CTLE tail  LA gain LA BW  Peaking Swing    LA          LA
             max (dB)      rising     margin     (dB)    (GHz)  (dB)    (mVppd)  margin      (mA)
============ ============= ========== ========== ======= ====== ======= ======== =========== =======
tt           0.35 / 17.41  0          97 mV      29.6    2.92   0.07    1122     129 mV      6.10
ss           0.61 / 16.82  0          65 mV      26.9    2.53   0.16    1058     70 mV       5.33
ff           0.12 / 17.10  0          130 mV     31.5    3.26   0.02    1226     174 mV      7.28
ss_cold      0.65 / 18.00  0          65 mV      29.9    2.75   0.18    968      105 mV      4.84
ff_hot_low   0.19 / 15.65  0          136 mV     25.9    2.76   0.01    1126     111 mV      6.83
ss_bcs       0.35 / 14.86  0          81 mV      22.2    2.58   0.04    891      133 mV      5.45
ff_wcs       0.38 / 19.35  0          114 mV     35.0    3.35   0.26    1408     96 mV       7.09
ss_high      0.48 / 17.32  0          58 mV      29.1    2.74   0.21    1209     107 mV      6.06
============ ============= ========== ========== ======= ====== ======= ======== =========== =======

The second table is from commit 8437d69. The bias cell and the local bias of every CTLE stage
and LA cell have a wide device stacked on each copy's gate, so the units no longer follow the
supply, and the LA takes 5.6 mA at tt against 6.1 mA. The LA margin column now covers the
active-feedback and negative-capacitance pairs as well as the tails, with the offset DAC at codes
0, 32 and 63, and the CTLE margin covers the DAC at the same codes.

============ ============= ========== ========== ======= ====== ======= ======== =========== =======
Corner       Boost min /   Steps not  CTLE tail  LA gain LA BW  Peaking Swing    LA          LA
             max (dB)      rising     margin     (dB)    (GHz)  (dB)    (mVppd)  margin      (mA)
============ ============= ========== ========== ======= ====== ======= ======== =========== =======
tt           0.38 / 17.13  0          110 mV     28.0    2.77   0.06    1031     **-36 mV**  5.64
ss           0.61 / 16.78  0          66 mV      26.7    2.52   0.16    1047     **-62 mV**  5.28
ff           0.17 / 16.64  0          155 mV     28.5    2.93   0.00    1043     **-56 mV**  6.23
ss_cold      0.65 / 18.01  0          64 mV      30.0    2.76   0.18    972      **41 mV**   4.86
ff_hot_low   0.23 / 15.34  0          154 mV     23.8    2.61   0.01    1015     **-130 mV** 6.20
ss_bcs       0.35 / 14.82  0          83 mV      22.0    2.57   0.04    881      **-2 mV**   5.40
ff_wcs       0.42 / 18.84  0          139 mV     32.4    2.98   0.14    1210     **-116 mV** 6.08
ss_high      0.50 / 17.06  0          70 mV      27.9    2.63   0.19    1132     **-77 mV**  5.69
============ ============= ========== ========== ======= ====== ======= ======== =========== =======

The CTLE tail margin at ss_high rose from 58 to 70 mV and is now above that at ss (66 mV). The
LA margin is not met at any corner. At tt, ss, ff and ss_high the least margin is M11 of the
third cell in a long run (-0.39 V on the pad) at CTLE code 0 with the DAC at code 0, and every
cell that limits puts its negative-capacitance pair 55 to 63 mV below saturation at ss (design
notes, Negative-capacitance pairs in triode when a cell limits). The third cell's swing is still
about 1.05 Vppd at ss. Every other row holds at every corner.

The third table is from commit b98f840, on the LA bench alone. Each cell's loads are split at a
tap that holds the drains of the active-feedback and negative-capacitance pairs, and the third
cell is its own sheet (la_cell_out) with half the output tail, sized for the slicers. The
sign-off configuration does not list la_cell_out yet, so ``signoff sim ... la --corner C`` stops
on the unknown subcircuit. Each figure is from the deck that that command writes
(``build/.../spec/la/C/run.sp``), with the subcircuit of ``build/sch/la_cell_out.spice``
appended to the deck's ``cells.spice`` and its ``.spiceinit`` beside it, run as ``ngspice -b
run.sp``. The same procedure on commit 1ee49fc gave the figures of the second table at ss and
ss_bcs. The CTLE bench was not rerun.

============ ======= ====== ======= ======== =========== =======
Corner       LA gain LA BW  Peaking Swing    LA          LA
             (dB)    (GHz)  (dB)    (mVppd)  margin      (mA)
============ ======= ====== ======= ======== =========== =======
tt           26.8    2.59   0.14    562      166 mV      5.71
ss           25.4    2.36   0.25    574      75 mV       5.36
ff           27.5    2.76   0.05    565      151 mV      6.30
ss_cold      28.7    2.57   0.29    531      100 mV      4.94
ff_hot_low   22.6    2.46   0.05    560      64 mV       6.28
ss_bcs       20.8    2.41   0.09    488      129 mV      5.47
ff_wcs       31.3    2.79   0.31    663      125 mV      6.17
ss_high      26.6    2.46   0.29    617      145 mV      5.78
============ ======= ====== ======= ======== =========== =======

Every LA row now holds at every corner. The least margin is the negative-capacitance tail (M12)
of the third cell at ss, ss_cold, ss_bcs, ss_high and tt, and the negative-capacitance device
(M11) of the third cell at ff, ff_hot_low and ff_wcs, each in a long run at -0.39 V on the pad
with the CTLE and the DAC at code 0. The chain gives 0.8 dB of gain above the 20 dB aimed for at
ss_bcs and 0.06 GHz of bandwidth above the 2.3 GHz aimed for at ss, which is what the wiring of
the drawn chain may take. The chain takes 5.71 mA at tt against 5.64 mA, because the 0.43 mA
that the output tail gives back goes into the feedback and negative-capacitance tails.

The fourth table is on the LA chain extracted from its layout in its wider fingers (pairs in 3
to 4.5 um fingers, tails in 16 um), from ``signoff sim benches/crossed.toml la --corner C`` on
commit b49650a. The chain takes its layout from the configuration, so the figures are extracted;
tt, ss and ff are in the README, from CI. This bench prints no supply current.

============ ======= ====== ======= ======== ===========
Corner       LA gain LA BW  Peaking Swing    LA
             (dB)    (GHz)  (dB)    (mVppd)  margin
============ ======= ====== ======= ======== ===========
ss_cold      30.6    2.34   0.57    813      106 mV
ff_hot_low   25.4    2.15   0.01    1061     52 mV
ss_bcs       24.5    1.99   0.00    938      121 mV
ff_wcs       31.8    2.67   1.07    1028     118 mV
ss_high      28.5    2.21   0.30    989      137 mV
============ ======= ====== ======= ======== ===========

Every LA row holds at every crossed corner. The least margin is at ff_hot_low (52 mV against
the 50 mV bar), where the same bench read 68 mV in the 2 um and 8 um fingers before (commit
d3ceb3a, which gave 24.2 dB, 2.02 GHz and 989 mVppd there, and 1.87 GHz at ss_bcs). Before C1
was cut (3.5 um square, commit 0a2900b), the chain peaked 1.64 dB at ff_wcs, where the feedback
loop reaches 5.2 dB. The least bandwidth is at ss_bcs (1.99 GHz), where the low-resistance
passives shorten the loads.

Interpolator
------------

The model bench sweeps every code of both interpolators in the lane's clock tree (both
interpolators, the slicers, the demuxes and the divider), one code every three clkd periods,
and prints the interpolator rows. At the crossed corners it was run with ``signoff sim
benches/crossed.toml model --corner C``: ff_wcs and ss_high by ``make crossed`` on commit
e47d842, and ss_cold, ff_hot_low and ss_bcs on commit 8e01189, after the sweep's start was moved
to 22 ns and the word clock's delay to its last three edges (at e47d842 those three corners
failed on the start-up). Every figure is from the schematic.

============ ========================= ========== =========== ========== ========
Corner       INL clkd / clkdb /        Steps not  Clock edges Shortest   Delay
             clke / clkeb (deg)        advancing  lost        pulse (ps) (ps)
============ ========================= ========== =========== ========== ========
ss_cold      3.07 / 4.71 / 2.99 / 4.70 0          0           411        616
ff_hot_low   8.61 / 6.03 / 8.83 / 6.30 0          0           472        324
ss_bcs       5.87 / 5.36 / 5.96 / 5.44 0          0           446        528
ff_wcs       5.27 / 4.96 / 5.64 / 4.60 0          0           479        337
ss_high      6.73 / 4.47 / 6.82 / 4.57 0          0           457        447
============ ========================= ========== =========== ========== ========

The ss_cold figures in this table are of commit 8e01189. Today's interpolator does not start at
ss_cold, so they no longer hold.

Before commit e31c3cc, at ss_cold, clkdb and clkeb each lost two rising edges a turn at the
steps where the eight-unit weight group turns from I to Q, so the phase tables could not be
read there. The register of the eight-unit group drove eight times the load of the one-unit
register, its select line switched up to 300 ps after the small groups' lines, and it switched
right on the mixer's crossing for clkb's rising edge. From commit e31c3cc each weight register is
as wide as its group, and no edge is lost at any corner above. The trainings on the model in
the same runs lock on both channels at +-200 ppm in 41.4 to 41.5 us at ss_cold, ff_hot_low and
ss_bcs (commit 8e01189, whose calibration searches each data slicer in turn) and in 36.5 us at
ff_wcs and ss_high.

The whole lane then ran at ss_cold on those codes (``signoff sim benches/crossed.toml lane
--corner ss_cold``, commit 8e01189): trained at 0 ppm to boost 4 and pid 7, it carried 256 bits
of PRBS7 on transistors with no error, an eye of 491 mVppd and 0.83 UI at the LA output, 8.4
pJ/bit, and every other lane row met (model eye agreement 8.0 %, sampling point 0.080 UI from
the eye centre, 2.12 ns of setup and 1.86 ns of hold on clk250). These figures are of commit
8e01189. Today's interpolator does not start at ss_cold, so they no longer hold.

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
From commit e31c3cc the tt times in the table put the switching 43 to 95 ps before the next
rising crossing. A later probe of codes 5 to 10 on the schematic of commit e05c6de, measured
from the mixer's falling crossing, gives 410 to 532 ps at tt, from about 90 ps before to 30 ps
after the rising crossing, and 263 to 854 ps from ff to ss_cold. That spread is wider than the
500 ps between crossings, so no tap suits every corner (Design notes, Phase interpolator).

Commit 6f25c24, which was not kept (Design notes, Weight update near the mixer's crossing), ran
the weight registers on a clock of their own from b2, with a second register a group on the
inverted data, so every group turned both halves on and off a fixed number of stages after
that clock, whichever way it turned. The same probe, on codes 5 to 10 and measured from the
mixer's falling crossing, gave the times below. Only the tt row is from that schematic. The
other rows are from variants with the same clock and registers: ff without the NAND drive of
the I halves, ss with the three-level decode, and ss_cold with doubled sign registers as well.
At ss the halves turn on within 85 ps after the rising crossing.

============ ================= ==================
Corner       Halves on (ps)    Halves off (ps)
============ ================= ==================
ff           249 to 268        295 to 313
tt           399 to 420        460 to 483
ss           568 to 585        659 to 670
ss_cold      640 to 658        734 to 746
============ ================= ==================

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

The table above is from the DAC alone, before the LA's tapped loads, the stacked bias copies and
the bias start-up path were merged. Every one of those adds or moves devices, so the same seed
draws other mismatch samples, and the LA's gain at ss_bcs and ff_hot_low fell (20.8 and 22.6 dB).
With them, ``make crossed`` on commit e47d842 gave two samples each of 1.41 mV at ss_cold,
3.81 mV at ff_hot_low, 4.41 mV at ss_bcs, 0.99 mV at ff_wcs and 1.25 mV at ss_high, and the CI
corners, 20 samples each, 1.84 mV at tt and 2.68 mV at ss (three samples over 2 mV). Each miss
is a pair of data slicers that flip two or more DAC steps apart. The calibration now searches
once on each data slicer and trims halfway between the two codes (commit 8e01189), which gave
2.20 mV at tt and 2.15 mV at ss in one sample each: when the two codes differ by two steps,
the code between them still leaves one slicer between one and two steps from its flip. The bias
start-up capacitor of commit 739322f draws the samples anew once more, and in the clean-clone CI
run of commit 9252018 every sample holds (1.72, 1.77 and 1.71 mV at worst at tt, ss and ff). The
margin is thin by design.

With the resized LA cells, C1 at 2.5 um square and the chain extracted from its layout (commit
d3ceb3a), the offset bench gave 1.61 mV at tt and 1.50 mV at ss at worst over 20 samples
(``signoff sim signoff/lane.toml offset --corner C``), and two samples each at the crossed
corners (``signoff sim benches/crossed.toml offset --corner C --samples 2``) gave 1.07 mV at
ss_cold, **2.05 mV** at ff_hot_low, **2.58 mV** at ss_bcs, 1.32 mV at ff_wcs and 1.53 mV at
ss_high, with the trim halfway between the data slicers. The two corners with low-resistance
passives, where the chain's gain is lowest (24.2 and 23.1 dB), still miss, for the cause above;
they stayed on the pending list. The cover row (offset before trim, mean plus or minus 3 sigma
over the DAC half range) missed at ff_wcs and ss_cold: 0.80 and 0.81 against the 0.75 bar, from
two samples each, whose sigma says little of 3 sigma; the 20-sample runs read 0.50 and 0.49 at tt
and ss.

With the LA's wider fingers (commit b49650a), whose every finger draws its own mismatch, the two
samples at each crossed corner gave residuals of 1.15 mV at ss_cold, 0.89 mV at ff_hot_low,
1.30 mV at ss_bcs, 1.13 mV at ff_wcs and 1.36 mV at ss_high, all met. The cover row reads 0.92
at ff_wcs and 0.93 at ss_cold as three sigma of two samples about their mean, although each of
the four samples is within 0.23 of the DAC half range; it stays on the pending list until those
corners are run with 20 samples. The clean-clone CI run of d008209 read 0.46 at worst (tt) over
20 samples at tt, ss and ff.

Those four corners were then run with 20 samples each on commit e05c6de
(``signoff sim benches/crossed.toml offset --corner C --samples 20 -j 2``, one corner after the
other). The cover row holds at every one of them, and the residual at three. ss_high was not
run with 20 samples, so it still rests on the two samples of commit b49650a (1.36 mV at
worst). ``make crossed`` takes 20 samples at all five crossed corners from commit 4e916e1 on.

============ ======= ============= ================ ==================
Corner       Samples Worst         Cover, 3 sigma   Offset before trim
                     residual (mV) about the mean   sigma (mV)
============ ======= ============= ================ ==================
ss_cold      20      1.42          -0.55 to 0.52    7.88
ff_hot_low   20      1.43          -0.39 to 0.33    5.37
ss_bcs       20      **2.44**      -0.38 to 0.33    5.19
ff_wcs       20      1.70          -0.54 to 0.51    8.90
============ ======= ============= ================ ==================

At ss_bcs two of the 20 samples miss (2.44 mV at worst, sample 5), for the cause named above:
d1's residuals run from 0.09 to 2.44 mV and d0's from -0.95 to 1.30 mV, so a trim shared by
both data slicers leaves the one that flips furthest from it more than a step away. The row stays
on the pending list until each data slicer gets a trim of its own or their offsets at the LA
input come down.
