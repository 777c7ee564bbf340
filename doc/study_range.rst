Range and comparator length
===========================

The thresholds of ``tiq_bank`` are sized at tt 27 °C, and at every other corner they bend away
from the endpoint line because the ratio of nmos to pmos drive moves. The bend grows with the
width of the input range and depends on the comparator length L_c, while the 6-bit current rises
as the comparator gets shorter. This study sizes the bank at sixteen pairs of range and L_c, reads
the thresholds and the current of the whole slices at the five signoff corners, and picks the
design point that the speed study starts from.

Each candidate keeps the smaller comparator device at an area of 4.5 µm², so its width is
4.5 µm²/L_c on the 5 nm grid, split into the fewest nmos fingers of at most 1.5 µm. At a fixed
area W/L falls as 1/L_c², and the comparator current with it. Every other value comes from the
design point of the time (``data/design_point.toml``): VDD 3.3 V, three boosters of 0.5/0.45 µm
and 0.7/0.4 µm, and the selector's S1 of 2/2 µm and S2 of 1 µm, both at 0.45 µm.

======  =====================  =======
L_c µm  smaller device         fingers
======  =====================  =======
0.5     9 µm                   6
1.0     4.5 µm                 3
1.5     3 µm                   2
2.0     2.25 µm                2
======  =====================  =======

The ranges are 1.00 V to 1.90 V, 1.10 V to 1.80 V, 1.15 V to 1.75 V and 1.20 V to 1.70 V, with
targets VT_k = V_lo + k (V_hi − V_lo)/64. A candidate is named by its range and length, so
``r115_175_l0p5`` is 1.15 V to 1.75 V at L_c = 0.5 µm.

Method
------

For each candidate the study writes the design point, fits the square-law model at its L_c with
``bench/fit/fit_hv.py --length``, sizes the 63 slices with ``ketiq size`` and writes their netlist
with ``ketiq slices``. Each slice in that netlist is the generator's own, with the selector, the
comparator and the boosters, so the thresholds are read exactly where the transfer bench reads
them. The selector is held in its active mode (sel at VDD, selb at 0 V).

Each corner takes two DC sweeps of all 63 slices in one ngspice process on one thread. The first
runs from 0.5 V to 2.8 V in 5 mV steps and brackets every transition. In the second, each slice's
vin sits at the sweep plus its own bracket centre through its own offset source, and the sweep
covers ±3.5 mV in 10 µV steps. VT_k is where t_k crosses VDD/2 rising. At tt the readings agree
with the thresholds that ``ketiq size`` writes into its table to within the table's 1 µV
rounding.

DNL and INL use the endpoint fit with the thresholds in index order. No mismatch and no layout
parasitics are included.

The 6-bit current is the mean of I(vdd) while vin sweeps from V_lo to V_hi in 1 mV steps with
all 63 slices active, as the specification defines i6 for the supply bench, but without the
decoder, which draws no static current.

Rule
----

A candidate is kept when its worst \|INL\| and its worst \|DNL\| over the five corners (tt 27 °C,
ss −40 °C, ss 85 °C, ff −40 °C and ff 85 °C, all at 3.3 V) are both at most 0.40 LSB, and its
6-bit current is at most 12 mA at every one of those corners. Among the kept candidates the study
takes the shortest L_c, for speed, and among those the widest range, for the LSB that mismatch
needs. The 0.10 LSB below the binding limit of ±0.5 LSB is left for mismatch and extraction.

The current condition is the project's addition to the rule of the plan, which kept candidates by
linearity alone and took the shortest L_c "for speed and current". At a fixed area a shorter
comparator draws more current, not less, and that rule picks ``r115_175_l0p5``, which draws
40.3 mA at tt and 57.1 mA at ff −40 °C. That is more than four times the stretch row i6_active
(12 mA) and four times the current for which the rail budget of the layout (at most 0.2 Ω from
the feed to the farthest slice, near 2 mV of drop) was set. The 12 mA is that stretch row, held
at every corner as the row itself is.

Results
-------

All rows come from the run folder ``build/range`` (``summary.csv`` holds every corner of every
candidate, ``worst.csv`` this table). The corner and slice k of each worst figure are given in
parentheses, and the current column gives tt and the highest of the five corners, which is
ff −40 °C for every candidate.

=============  ============  ======  =========  ===================  ===================  ===========  ====
candidate      range V       L_c µm  smaller    worst INL            worst DNL            6-bit mA     kept
                                     device µm  LSB (corner, k)      LSB (corner, k)      tt / worst
=============  ============  ======  =========  ===================  ===================  ===========  ====
r100_190_l0p5  1.00 to 1.90  0.5     9 / 6      −0.574 (ss −40, 21)  −0.091 (ff −40, 1)   37.8 / 53.8  no
r110_180_l0p5  1.10 to 1.80  0.5     9 / 6      −0.408 (ss −40, 22)  +0.096 (ff −40, 22)  39.5 / 56.0  no
r115_175_l0p5  1.15 to 1.75  0.5     9 / 6      −0.338 (ss −40, 21)  −0.118 (ff −40, 7)   40.3 / 57.1  no
r120_170_l0p5  1.20 to 1.70  0.5     9 / 6      +0.281 (ff 85, 24)   −0.122 (ss 85, 44)   41.3 / 58.3  no
r100_190_l1p0  1.00 to 1.90  1.0     4.5 / 3    −0.642 (ff −40, 29)  +0.081 (ff −40, 29)  8.6 / 12.3   no
r110_180_l1p0  1.10 to 1.80  1.0     4.5 / 3    −0.535 (ff −40, 33)  +0.107 (ff −40, 38)  9.0 / 12.8   no
r115_175_l1p0  1.15 to 1.75  1.0     4.5 / 3    −0.459 (ff −40, 28)  +0.129 (ff −40, 28)  9.2 / 13.1   no
r120_170_l1p0  1.20 to 1.70  1.0     4.5 / 3    −0.373 (ff −40, 26)  +0.140 (ff −40, 34)  9.5 / 13.5   no
r100_190_l1p5  1.00 to 1.90  1.5     3 / 2      −0.386 (ff −40, 36)  +0.137 (ff −40, 25)  3.6 / 5.0    yes
r110_180_l1p5  1.10 to 1.80  1.5     3 / 2      −0.313 (ff −40, 31)  +0.152 (ff −40, 14)  3.8 / 5.2    yes
r115_175_l1p5  1.15 to 1.75  1.5     3 / 2      −0.285 (ff −40, 38)  +0.167 (ff −40, 11)  3.9 / 5.4    yes
r120_170_l1p5  1.20 to 1.70  1.5     3 / 2      −0.356 (ff −40, 19)  +0.200 (ff −40, 19)  4.0 / 5.5    yes
r100_190_l2p0  1.00 to 1.90  2.0     2.25 / 2   −0.380 (ff −40, 29)  +0.116 (ff −40, 21)  2.0 / 2.8    yes
r110_180_l2p0  1.10 to 1.80  2.0     2.25 / 2   −0.361 (ff −40, 29)  +0.171 (ff −40, 29)  2.1 / 2.9    yes
r115_175_l2p0  1.15 to 1.75  2.0     2.25 / 2   −0.323 (ff −40, 28)  +0.190 (ff −40, 16)  2.1 / 2.9    yes
r120_170_l2p0  1.20 to 1.70  2.0     2.25 / 2   −0.257 (ff −40, 40)  +0.259 (ff −40, 13)  2.2 / 3.0    yes
=============  ============  ======  =========  ===================  ===================  ===========  ====

``build/range/range_inl.png`` plots the worst \|INL\| and the highest 6-bit current against L_c,
one line per range, with the rule's limits and the binding 0.5 LSB. The study draws it at the end
of its run, and ``plot_range.py`` draws it again from ``worst.csv``. This is the trade curve that
the speed study moves along.

The worst INL does not fall steadily with L_c. It peaks at L_c = 1 µm for every range, where the
widest range reaches −0.642 LSB at ff −40 °C, and L_c = 0.5 µm reads better than 1 µm by 0.07 to
0.13 LSB, with its worst corner at ss −40 °C rather than ff −40 °C. From 1.5 µm on, every range is
kept by linearity. A narrower range still helps at 0.5 µm and 1 µm, by about 0.1 LSB for each
step, but at 1.5 µm and 2 µm the narrowest range is no better than the next, because the sizing
residual and the finger-count steps then carry a larger share of each LSB. The worst DNL stays
below 0.26 LSB everywhere and grows as the LSB shrinks.

The current follows 1/L_c² closely: about 40 mA at 0.5 µm, 9 mA at 1 µm, 3.8 mA at 1.5 µm and
2.1 mA at 2 µm at tt, and 1.4 times that at ff −40 °C. Every candidate at 0.5 µm and 1 µm draws
more than 12 mA at ff −40 °C (12.3 mA to 13.5 mA at 1 µm), so no candidate shorter than 1.5 µm is
kept.

Every tt row shows INL of up to ±0.07 LSB. That is the sizing residual of ``ketiq size``, which
keeps the nearer of two legal widths and leaves up to 0.41 mV at tt.

Chosen point
------------

The rule takes ``r100_190_l1p5``: 1.00 V to 1.90 V at L_c = 1.5 µm, with the smaller device 3 µm
wide in 2 fingers of 1.5 µm, an LSB of 14.06 mV at tt and a 6-bit current of 3.6 mA at tt and
5.0 mA at ff −40 °C. It is committed as ``data/design_point.toml``, with the fit at 1.5 µm in
``data/hv_fit.toml`` (``fit_hv.py --length 1.5``) and the sizing in ``data/tiq_sizing.csv``, whose
rows equal those of the study's own table. Its five corners, from ``build/range``:

==========  ======  ============  ============  ============  ============
corner      LSB mV  DNL min (k)   DNL max (k)   INL min (k)   INL max (k)
==========  ======  ============  ============  ============  ============
tt 27 °C    14.072  −0.048 (48)   +0.040 (50)   −0.040 (59)   +0.033 (15)
ss −40 °C   12.424  −0.088 (15)   +0.118 (25)   −0.139 (50)   +0.045 (15)
ss 85 °C    14.463  −0.088 (37)   +0.060 (16)   −0.009 (62)   +0.310 (32)
ff −40 °C   13.649  −0.108 (15)   +0.137 (25)   −0.386 (36)   0.000 (1)
ff 85 °C    15.664  −0.075 (37)   +0.052 (16)   −0.018 (62)   +0.151 (32)
==========  ======  ============  ============  ============  ============

The worst INL of −0.386 LSB at ff −40 °C leaves 0.014 LSB to the rule, and the narrower ranges at
1.5 µm leave more (−0.313 LSB at 1.10 V to 1.80 V). The sizing residual alone contributes
−0.027 LSB of it at k = 36, and scaling every comparator to 0.85 times its area without
re-sizing takes ff −40 °C to −0.443 LSB (design review X3), so the booster, mismatch and speed
studies, which re-size the bank, can each take the point past 0.40 LSB. ``range_study.py
--check`` holds the committed point and its table to 0.40 LSB at the five corners on every run of
CI (``make check-point``) and prints its 6-bit current beside them. The current is not judged
there, because its row is a stretch row.

The point was provisional, and *Speed of the bank* has since replaced it with L_c 1.25 um at the
same range, a smaller device of 2 um in one finger and S1 of 6 um in three fingers, so the
tables below describe the study's own pick. The speed study moves along the trade curve above: a shorter comparator
is faster and a narrower range keeps INL margin, at the cost of current and LSB. The mismatch study
must confirm that 1.5 µm devices of 4.5 µm² keep the codes at an LSB of 14 mV.

Speed
-----

The study reads no step time, but the binding step row (at most 10 ns) decides where the point
can finally sit. A fresh review (design review X1) ran a stand-in of the step bench on the study's
own slices: an ideal source through 100 Ω with 100 ps edges, 20 fF on every output, a full-scale
step from half an LSB below VT_1 to half an LSB above VT_63 of the same corner, without the
decoder and extraction (scratch runs in ``build/review_range``, not kept in the repository).
The chosen point takes 14.13 ns to step up at ss 85 °C, and 11.2 ns to 11.5 ns at tt, ss −40 °C and
ff 85 °C. Slice 63 is the last to settle, because its comparator sits behind S1 at the top of the
range, where S1 is weakest (2.9 kΩ at 1.9 V, ss 85 °C), and a wider S1 alone does not help
(11.43 ns at 6 µm). Every candidate within the 12 mA misses 10 ns at ss 85 °C:

=======  ============  ============  ============  ============
L_c µm   1.00–1.90 V   1.10–1.80 V   1.15–1.75 V   1.20–1.70 V
=======  ============  ============  ============  ============
1.5      14.13 ns      12.32 ns      11.83 ns      11.70 ns
2.0      16.44 ns      not run       not run       not run
=======  ============  ============  ============  ============

At L_c = 1 µm, 1.20 V to 1.70 V steps in 9.26 ns at ss 85 °C and keeps the rule's INL (−0.373 LSB),
but draws 13.5 mA at ff −40 °C, and an extra point at L_c 1.25 µm, 1.15 V to 1.75 V, gave
−0.476 LSB, 8.2 mA and 10.61 ns. No point of this study meets 0.40 LSB, 12 mA and 10 ns together,
which is the trade that the speed study must settle with the comparator area and the switch. At
1.5 µm the widest range is also the slowest, the worst by INL and crossings, and the widest slice
(slice 63 is 45.06 µm wide, against 31.9 µm at 1.15 V to 1.75 V, which takes the column past the
20 000 µm² area target before the ring and decoder). It gains only the LSB, which the mismatch
study must weigh (design review X2).

The plan's variant with targets offset at tt by half the sum of the two extreme bows at each code
was not run. A first-order estimate from the corner bows (design review X4) puts the chosen
point's worst INL at 0.337 LSB and that of L_c 1 µm at 1.20 V to 1.70 V at 0.300 LSB with it.

Crossings
---------

The chosen point was also run at the crossings that the ranges allow: ss, ff, sf and fs at −40 °C
and 85 °C with VDD at 3.0 V, 3.3 V and 3.6 V, and sf and fs at 27 °C. The table is judged against
the binding limit of ±0.5 LSB and comes from ``build/range/crossings``, which reuses the chosen
candidate's sizing table.

=================  ======  ============  ============  ============  ============  =======
corner             LSB mV  DNL min (k)   DNL max (k)   INL min (k)   INL max (k)   verdict
=================  ======  ============  ============  ============  ============  =======
ss −40 °C 3.0 V    10.359  −0.078 (15)   +0.123 (25)   −0.030 (59)   +0.366 (26)   pass
ss −40 °C 3.3 V    12.424  −0.088 (15)   +0.118 (25)   −0.139 (50)   +0.045 (15)   pass
ss −40 °C 3.6 V    14.560  −0.099 (15)   +0.114 (25)   −0.467 (25)   0.000 (1)     pass
ss 85 °C 3.0 V     12.341  −0.095 (37)   +0.067 (16)   −0.003 (62)   +0.520 (32)   miss
ss 85 °C 3.3 V     14.463  −0.088 (37)   +0.060 (16)   −0.009 (62)   +0.310 (32)   pass
ss 85 °C 3.6 V     16.650  −0.085 (18)   +0.054 (36)   −0.042 (19)   +0.121 (37)   pass
ff −40 °C 3.0 V    11.581  −0.099 (15)   +0.144 (25)   −0.123 (50)   +0.144 (15)   pass
ff −40 °C 3.3 V    13.649  −0.108 (15)   +0.137 (25)   −0.386 (36)   0.000 (1)     pass
ff −40 °C 3.6 V    15.777  −0.117 (15)   +0.133 (25)   −0.692 (36)   0.000 (1)     miss
ff 85 °C 3.0 V     13.542  −0.079 (37)   +0.058 (16)   −0.012 (62)   +0.349 (32)   pass
ff 85 °C 3.3 V     15.664  −0.075 (37)   +0.052 (16)   −0.018 (62)   +0.151 (32)   pass
ff 85 °C 3.6 V     17.840  −0.072 (18)   +0.052 (36)   −0.140 (19)   +0.008 (51)   pass
sf −40 °C 3.0 V    11.053  −0.087 (15)   +0.144 (25)   −0.022 (61)   +0.398 (26)   pass
sf −40 °C 3.3 V    13.139  −0.096 (15)   +0.138 (25)   −0.104 (50)   +0.075 (15)   pass
sf −40 °C 3.6 V    15.294  −0.105 (15)   +0.134 (25)   −0.414 (25)   0.000 (1)     pass
sf 85 °C 3.0 V     13.021  −0.085 (37)   +0.067 (16)   0.000 (1)     +0.598 (32)   miss
sf 85 °C 3.3 V     15.159  −0.080 (37)   +0.061 (16)   −0.001 (62)   +0.406 (32)   pass
sf 85 °C 3.6 V     17.359  −0.075 (37)   +0.056 (16)   −0.005 (62)   +0.237 (37)   pass
fs −40 °C 3.0 V    10.882  −0.090 (15)   +0.124 (25)   −0.142 (50)   +0.134 (15)   pass
fs −40 °C 3.3 V    12.928  −0.101 (15)   +0.118 (25)   −0.423 (36)   0.000 (1)     pass
fs −40 °C 3.6 V    15.036  −0.111 (15)   +0.114 (25)   −0.753 (36)   0.000 (1)     miss
fs 85 °C 3.0 V     12.855  −0.088 (37)   +0.057 (16)   −0.018 (62)   +0.276 (32)   pass
fs 85 °C 3.3 V     14.961  −0.085 (18)   +0.051 (16)   −0.036 (19)   +0.060 (32)   pass
fs 85 °C 3.6 V     17.125  −0.087 (18)   +0.056 (42)   −0.235 (19)   0.000 (1)     pass
sf 27 °C 3.3 V     14.176  −0.054 (48)   +0.047 (25)   −0.015 (62)   +0.182 (26)   pass
fs 27 °C 3.3 V     13.971  −0.048 (15)   +0.046 (50)   −0.207 (38)   0.000 (1)     pass
=================  ======  ============  ============  ============  ============  =======

Four crossings miss, each on INL and each away from 3.3 V: ss 85 °C at 3.0 V (+0.520 LSB) and
sf 85 °C at 3.0 V (+0.598 LSB) bow up at k = 32, and ff −40 °C at 3.6 V (−0.692 LSB) and fs −40 °C
at 3.6 V (−0.753 LSB) bow down at k = 36. The supply moves the worst INL by up to 0.37 LSB between
3.0 V and 3.6 V at this point, because the wider range puts the end thresholds closer to the rails'
device thresholds. Every crossing at 3.3 V passes, the worst being fs −40 °C at −0.423 LSB and
sf 85 °C at +0.406 LSB. The four misses stand on ``signoff/pending`` until they are mended, and
every DNL stays within 0.15 LSB.

Running the study
-----------------

You need ngspice, ``$PDK_ROOT`` pointing at the kit, the release build of ``ketiq``
(``cargo build --release``) and the Python packages of ``requirements.txt``. Run every command
from the repository root. Each run folder receives its own copy of the kit's ``.spiceinit`` and of
the ``ketiq`` binary, and every ngspice process uses one thread. At most four ngspice processes
run at a time: ``ketiq size`` runs with ``--jobs 4`` on one candidate at a time, and the corners
of all candidates then share one pool of four workers. The times were taken on this machine.

==================================================================  ==============================  =====
command                                                             run folder                      time
==================================================================  ==============================  =====
``python3 -m pytest bench/study bench/fit``                         pytest's own temporary folders  4 s
``python3 bench/study/range/range_study.py --reuse-sizing``         ``build/range``                 743 s
``python3 bench/study/range/range_study.py --crossings``            ``build/range/crossings``       160 s
``python3 bench/study/range/plot_range.py``                         ``build/range``                 1 s
``make check-point`` (``range_study.py --check``, two jobs)          ``build/check_point``           109 s
==================================================================  ==============================  =====

The figures above come from the run with ``--reuse-sizing``, which kept the sizing tables that an
earlier run of the same design points and the same ``ketiq`` had written. A run without it also
fits and sizes each candidate, which adds about 15 s per candidate. ``--check`` is what
``make check-point`` runs on two cores.

The study writes each candidate into ``build/range/NAME``: ``design.toml``, the fit
``hv_fit.toml`` with its sweeps in ``fit/``, the sizing table ``sizing.csv`` with the runs of
``ketiq size`` in ``size/``, the netlist ``slices.spice``, and one folder per corner under
``corners/`` with its decks, logs and ``vt.csv``, and the supply sweep in ``supply/``. It then
writes ``summary.csv``, ``worst.csv``, ``range_inl.png`` and ``chosen.txt`` into ``build/range``.

``--only NAME,NAME`` runs a subset of the candidates, and ``--reuse-sizing`` keeps a candidate's
sizing table when its folder already holds the same design point. By default ``--crossings``
runs the candidate named in ``chosen.txt`` and reuses its sizing table. ``--point FILE`` runs
another design point, which is then fitted and sized afresh unless ``--sizing`` names its table.

A failed fit, sizing, simulation or reading stops that candidate with its message, never yields a
figure, and makes the study exit with status 1. The study still applies the rule to the other
candidates, and it reports the pick as undecided when a failed candidate would have ranked ahead of
it.
