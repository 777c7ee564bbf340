Comparator mismatch
===================

Each threshold VT_k of ``tiq_bank`` is the switching point of one comparator inverter, so the
random threshold and mobility offsets of its two devices move VT_k by themselves. A code goes
missing when two neighbouring thresholds come within 0.1 LSB of each other (a DNL of −0.9 LSB or
less), and the stretch row mc_no_missing asks that at least 0.9 of 40 fixed-seed mismatch samples
at tt keep every code. The spread falls as one over the square root of the device area, while the current
and the load on vin rise with it. This study runs the bank's own transfer bench under the kit's
mismatch models for several areas of the smaller comparator device and picks the area.

Candidates
----------

Every candidate keeps the committed design point (L_c 1.5 µm, three boosters of 0.5/0.45 µm and
0.7/0.4 µm, S1 2/2 µm at 0.45 µm, S2 1 µm) and changes only the range and the area of the smaller
comparator device. ``point.small_device`` turns the area into a width on the 5 nm grid in the
fewest fingers of at most 1.5 µm. The study range is 1.10 V to 1.80 V (an LSB near 10.9 mV). The
committed range of 1.00 V to 1.90 V at 4.5 µm² is run beside it for comparison. Each candidate is
fitted, sized and generated afresh by ``point.prepare``. The sizing of ``r100_190_a4p5`` equals
the committed ``data/tiq_sizing.csv`` row for row.

==============  ============  =========  ==================  ======
candidate       range V       area µm²   smaller device      LSB mV
==============  ============  =========  ==================  ======
r110_180_a2p25  1.10 to 1.80  2.25       1.5 µm, 1 finger    10.925
r110_180_a3     1.10 to 1.80  3.0        2 µm, 2 fingers     10.922
r110_180_a4p5   1.10 to 1.80  4.5        3 µm, 2 fingers     10.929
r110_180_a6p75  1.10 to 1.80  6.75       4.5 µm, 3 fingers   10.939
r110_180_a9     1.10 to 1.80  9.0        6 µm, 4 fingers     10.944
r100_190_a4p5   1.00 to 1.90  4.5        3 µm, 2 fingers     14.062
==============  ============  =========  ==================  ======

The LSB is the mean over the 40 samples of each sample's endpoint LSB. The three areas that the
study first ran (2.25, 3.0 and 4.5 µm²) all fell short of the rule below, so 6.75 µm² and
9.0 µm² were added.

Method
------

Each candidate runs ``signoff sim CONFIG transfer --schematic --samples 40 --corner tt -j 3``.
signoff then uses the kit's ``mos_tt_mismatch`` model section and runs the transfer bench once
without mismatch and once for each of samples 1 to 40. Sample N runs with the ngspice seed N
(``.option seed=N`` in its deck) in the folder ``spec/transfer/tt_sample_N``, so every candidate
sees the same 40 seeds, numbered 1 to 40 as signoff numbers them. signoff's ``--seed`` option
would move them to another block of 10 000 and is not used.

The study reads each sample's thresholds vt1 to vt63 from its ``run.log`` and its figures from
``post.log`` (the output of ``bench/post/linearity.py``), checks that the deck's seed equals the
sample number, and counts the missing codes again from the thresholds, which must agree with the
post script's count. A missing file, an unread line, a window error or a disagreement stops that
candidate with its message and never yields a figure. From the 40 samples it takes:

- the share free of missing codes, from no_missing_codes,
- σ(VT_k), the sample standard deviation of each threshold,
- the worst DNL, the least and the greatest over every sample and code, with the seed and code,
- σ(DNL_k) of each code after the endpoint fit, and its RMS over the 62 codes.

A sigma read from 40 samples carries a standard error of about 11 %. Because the candidates share
their seeds, the noise of each code's estimate is largely common to every candidate, which is why
the curves of the figure below rise and fall together from code to code. The transfer bench reads
its crossings on a 0.5 mV grid, which adds about 0.14 mV RMS to each threshold, under 1 % of the
smallest sigma in quadrature. Two thresholds within one grid step can read equal, which then shows
as a DNL of exactly −1.

Rule
----

The study takes the smallest area of the study range for which at least 36 of the 40 samples are
free of missing codes and the RMS σ(DNL) is at most 0.25 LSB, so that the missing-code threshold
of −0.9 LSB lies at least 3.60 RMS sigmas below an ideal code.

The room is set by the share that the design should expect, not by the row's 0.9. With 62
independent codes of equal sigma, the threshold at 2.93 σ gives an expected share of 0.90, and at
3.60 σ it gives 0.99. A design whose true share is 0.90 reaches 36 of 40 in only 63 % of seed
sets, so its row would pass or fail by the draw, while at 0.99 a run of 40 samples reaches 36 in
all but 5 of 100 000 sets. The extra 0.67 σ also leaves room for the codes whose sigma lies above the
RMS (the worst per-code estimate of each candidate reads 1.4 to 1.6 times the RMS, partly through
sampling noise) and for the 11 % error of a 40-sample sigma. The rule uses the RMS over the codes, because the largest of 62 noisy per-code estimates
reads high by about a quarter. The per-code estimates enter the predicted share in the results,
which is the product over the codes of Φ((mean DNL_k + 0.9)/σ(DNL_k)).

Results
-------

All figures come from ``build/mismatch/summary.csv``. The worst DNL gives its seed and code in
parentheses.

==============  ========  ===================  ===================  ==========  =======  =========
candidate       free of   worst DNL LSB,       worst DNL LSB,       σ(DNL) RMS  room σ   predicted
                40        least                greatest             LSB                  share
==============  ========  ===================  ===================  ==========  =======  =========
r110_180_a2p25  21        −1.367 (39, 19)      +1.308 (14, 28)      0.391       2.30     0.429
r110_180_a3     27        −1.229 (7, 25)       +1.515 (40, 23)      0.341       2.64     0.677
r110_180_a4p5   36        −1.000 (7, 25)       +1.105 (11, 52)      0.284       3.17     0.889
r110_180_a6p75  40        −0.818 (20, 27)      +0.834 (14, 28)      0.242       3.72     0.978
r110_180_a9     40        −0.726 (40, 26)      +0.822 (11, 52)      0.216       4.16     0.992
r100_190_a4p5   40        −0.716 (40, 26)      +0.951 (40, 23)      0.207       4.36     0.994
==============  ========  ===================  ===================  ==========  =======  =========

σ(VT_k) over k, as its least and greatest with k in parentheses, and its RMS:

==============  ===========  ===========  ==========
candidate       least mV     greatest mV  RMS mV
==============  ===========  ===========  ==========
r110_180_a2p25  1.91 (3)     4.16 (26)    3.00
r110_180_a3     1.79 (58)    3.67 (21)    2.60
r110_180_a4p5   1.41 (59)    3.15 (25)    2.17
r110_180_a6p75  1.17 (63)    2.59 (13)    1.85
r110_180_a9     1.23 (3)     2.35 (25)    1.65
r100_190_a4p5   1.36 (58)    3.11 (26)    2.06
==============  ===========  ===========  ==========

The samples that lose a code are these seeds:

==============  ===============================================================
candidate       seeds with a missing code
==============  ===============================================================
r110_180_a2p25  5, 6, 7, 12, 13, 14, 16, 20, 21, 23, 26, 31, 32, 33, 36, 37, 38, 39, 40
r110_180_a3     2, 7, 10, 11, 12, 23, 25, 30, 31, 33, 35, 36, 39
r110_180_a4p5   7, 12, 23, 39
r110_180_a6p75  none
r110_180_a9     none
r100_190_a4p5   none
==============  ===============================================================

Seeds 7, 12, 23 and 39 lose a code at every area up to 4.5 µm², because the same seed draws the
same normalised offsets, which scale down with the area. In seed 7 at 4.5 µm², VT_25 and VT_26
both read 1.3812 V, which is the DNL of exactly −1.000 in the table. ``r100_190_a4p5`` repeats
the committed sign-off run (40 of 40, worst DNL −0.716 LSB at seed 40, code 26), and signoff's own
mean for ``r110_180_a4p5`` is the 0.9 of the table.

.. image:: study_mismatch.png
   :alt: sigma of VT_k against k for each candidate with the Pelgrom points, and sigma of DNL_k against the code with the rule

The left panel plots σ(VT_k) against k, with the Pelgrom estimates below at k = 1, 32 and 63
(open circles with the threshold terms only, filled squares with the mobility and size terms
added). The right panel plots σ(DNL_k) with the rule's 0.25 LSB and the 0.31 LSB at which codes of
equal sigma would give a share of 0.9. The spread peaks near k = 20 to 26, where the nmos has
reached the floor area while the pmos is still small and dVM/dVtn is still about 0.65. Above it
the pmos grows and dVM/dVtn falls, and below it the nmos is the larger device.

The area scales the spread more weakly than 1/√area. From 4.5 µm² to 9 µm² the RMS σ(VT) falls by
24 %, not 29 %. The Pelgrom estimate below falls by 28 % with the threshold terms alone and by 25 %
with the mobility and size terms, so most of the shortfall comes from the kit's width and length
draws (3 nm each), which do not shrink with the area.

Pelgrom estimate
----------------

The kit's hv mismatch section sets these parameters, and the device model draws each one for every
instance with agauss. The threshold draw has a sigma of delvto_mm/√(W·L), with W·L in µm², and
factuo_mm scales the mobility the same way. Each device draws its own offset, so the sigma applies
to one device, not to the difference of a pair.

===========================  ===========  ===========================
parameter                    value        use
===========================  ===========  ===========================
sg13g2_hv_nmos_delvto_mm     0.007        A_VT of the nmos, 7 mV·µm
sg13g2_hv_pmos_delvto_mm     0.0045       A_VT of the pmos, 4.5 mV·µm
sg13g2_hv_nmos_factuo_mm     0.005        mobility, 0.5 %·µm
sg13g2_hv_pmos_factuo_mm     0.004        mobility, 0.4 %·µm
sg13g2_hv_{n,p}mos_dw_mm     3e-9         width, 3 nm
sg13g2_hv_{n,p}mos_dl_mm     3e-9         length, 3 nm
===========================  ===========  ===========================

The square-law estimate VM = (VDD − \|Vtp\| + Vtn √r)/(1 + √r), with r = βn/βp, gives

- dVM/dVtn = √r/(1 + √r),
- dVM/d\|Vtp\| = −1/(1 + √r),
- dVM/d(ln βn) = −dVM/d(ln βp) = (Vtn − VM) √r / (2 (1 + √r)).

√r is taken where VM equals the target VT_k, with the study's fit at L_c = 1.5 µm (Vtn 0.6432 V,
\|Vtp\| 0.5869 V), and the areas are those of the candidate's sizing table. Then
σ(VM)² = (dVM/dVtn · σ_Vtn)² + (dVM/d\|Vtp\| · σ_Vtp)² with σ_Vt = A_VT/√(W·L). The second
estimate adds both devices' σ(ln β)² = factuo_mm²/(W·L) + (dw/W)² + (dl/L)² through
dVM/d(ln β). At 4.5 µm² in the study range:

===  ========  =====================  =====================  =====  ========  ========  =======  =======  ========  ========  =========
k    target V  nmos W µm (W·L µm²)    pmos W µm (W·L µm²)    √r     dVM/dVtn  dVM/d     σ_Vtn    σ_Vtp    σ(VM) mV  σ(VM) mV  simulated
                                                                              \|Vtp\|   mV       mV       Vt terms  with β    σ mV
===  ========  =====================  =====================  =====  ========  ========  =======  =======  ========  ========  =========
1    1.1109    7.5 (11.25)            3.06 (4.59)            3.425  0.774     −0.226    2.09     2.10     1.68      1.82      1.73
32   1.4500    3.0 (4.5)              5.535 (8.30)           1.565  0.610     −0.390    3.30     1.56     2.10      2.33      2.36
63   1.7891    3.0 (4.5)              20.35 (30.53)          0.806  0.446     −0.554    3.30     0.81     1.54      1.83      1.68
===  ========  =====================  =====================  =====  ========  ========  =======  =======  ========  ========  =========

Over every candidate, as σ(VT) in mV (simulated / Pelgrom with the threshold terms / with the β
terms added):

==============  ==================  ==================  ==================  ==================
candidate       k = 1               k = 32              k = 63              RMS over k
==============  ==================  ==================  ==================  ==================
r110_180_a2p25  2.19 / 2.18 / 2.33  3.81 / 2.98 / 3.25  2.17 / 2.18 / 2.52  3.00 / 2.67 / 2.93
r110_180_a3     2.06 / 2.06 / 2.20  2.85 / 2.57 / 2.82  2.21 / 1.89 / 2.20  2.60 / 2.37 / 2.61
r110_180_a4p5   1.73 / 1.68 / 1.82  2.36 / 2.10 / 2.33  1.68 / 1.54 / 1.83  2.17 / 1.93 / 2.15
r110_180_a6p75  1.38 / 1.33 / 1.47  2.05 / 1.72 / 1.94  1.17 / 1.26 / 1.55  1.85 / 1.59 / 1.80
r110_180_a9     1.35 / 1.19 / 1.34  1.64 / 1.49 / 1.72  1.43 / 1.09 / 1.39  1.65 / 1.38 / 1.60
r100_190_a4p5   1.36 / 1.33 / 1.44  2.36 / 2.10 / 2.33  1.53 / 1.38 / 1.68  2.06 / 1.83 / 2.05
==============  ==================  ==================  ==================  ==================

The threshold terms alone read 9 % to 17 % below the simulated RMS, and the estimate with the β
terms lies within 3 % of it for every candidate. Single codes scatter about both by the 11 % of a
40-sample sigma. The largest gaps in the table, 3.81 mV against 3.25 mV (k = 32, 2.25 µm²) and
1.17 mV against 1.55 mV (k = 63, 6.75 µm²), are about 1.5 and 2.2 standard errors.

The boosters' share is small. A booster's own σ(VM) is at most the larger of its two devices'
σ_Vt, because its two sensitivities lie between 0 and 1 and add up to 1, which gives
7 mV·µm/√(0.5 × 0.45 µm²) = 14.76 mV. Divided by the comparator's gain where its output passes the
booster's switching point (1.452 V), which a DC sweep of comparators 1, 32 and 63 of each
candidate puts at 87 to 128, the first booster adds at most 0.17 mV at the input. Even at the
smallest simulated sigma (1.17 mV, where the booster term is 0.15 mV) it adds under 1 % in
quadrature, and the later boosters are divided by the first booster's gain as well.

Chosen area
-----------

The rule takes ``r110_180_a6p75``: a smaller device of 6.75 µm², 4.5 µm wide in 3 fingers of
1.5 µm. All 40 samples keep every code, the RMS σ(DNL) is 0.242 LSB (3.72 σ of room) and the worst
DNL is −0.818 LSB. At 4.5 µm² the study range keeps 36 of 40, which meets the row only at its edge
(3.17 σ), and 2.25 µm² and 3.0 µm² miss it.

The larger comparators cost current and input load. Each candidate's nominal transfer and supply
benches were also run at the five signoff corners on its own range (``build/mismatch/corners.csv``;
the worst INL and DNL over the five corners, and the 6-bit current at tt and at ff −40 °C, which
is the highest corner for every candidate):

==============  ================  ================  ==============
candidate       worst INL LSB     worst DNL LSB     6-bit mA
                (corner)          (corner)          tt / ff −40
==============  ================  ================  ==============
r110_180_a2p25  −0.451 (ff −40)   +0.326 (ff −40)   1.99 / 2.77
r110_180_a3     −0.552 (ff −40)   +0.176 (ff −40)   2.64 / 3.76
r110_180_a4p5   −0.300 (ff −40)   −0.151 (ff −40)   3.78 / 5.24
r110_180_a6p75  −0.326 (ff −40)   +0.133 (ff −40)   5.57 / 7.73
r110_180_a9     −0.310 (ff −40)   −0.103 (ff −40)   7.36 / 10.22
r100_190_a4p5   −0.393 (ff −40)   +0.135 (ff −40)   3.63 / 5.04
==============  ================  ================  ==============

The chosen area keeps the range study's 0.40 LSB at every corner and stays under the 12 mA of the
stretch row, at 1.5 times the current of 4.5 µm². Note that ``r110_180_a3`` misses the binding
INL limit at ff −40 °C (−0.552 LSB) on its nominal sizing alone. The step time was not run. The
comparator gates load vin in proportion to their area, and the step row already misses 10 ns at the
committed point (design review X1), so the speed study must weigh the larger area together with
L_c and S1.

At the committed range the same 4.5 µm² keeps 40 of 40 with 4.36 σ of room, because its LSB is
1.29 times wider while σ(VT) barely changes (2.06 mV against 2.17 mV RMS). If the speed study keeps
1.00 V to 1.90 V, 4.5 µm² already meets the rule there, and a narrower range needs about 1.5 times
the area.

The committed point
-------------------

The speed study (*Speed of the bank*) kept 1.00 V to 1.90 V but committed a smaller device of
2.5 µm² at L_c 1.25 µm, 2 µm wide in one finger, because 4.5 µm² at 1.5 µm steps in 11.1 ns at
ss 85 °C against the binding 10 ns. The mismatch row of the bank's sign-off on that point (run
``bank-signoff-2`` of *Design review*, the same seeds 1 to 40) finds 39 of 40 samples free of
missing codes, a mean of 0.975 against the stretch row's 0.9. Scaled from the 4.5 µm² run at the
same range by the square root of the area ratio, its RMS σ(DNL) is about 0.28 LSB, which is
3.2 σ of room and misses this study's 0.25 LSB. The committed point therefore meets the stretch row
on its 40 samples but not the rule's margin, which the binding step row outranks.

Running the study
-----------------

You need ngspice, signoff, ``$PDK_ROOT`` pointing at the kit, the release build of ``ketiq``
(``cargo build --release``) and the Python packages of ``requirements.txt``. Run every command from
the repository root. At most three ngspice processes run at a time, each on one thread:
``ketiq size`` runs with ``--jobs 3`` and ``signoff sim`` with ``-j 3``.

=============================================================================================  ====================  ===============
command                                                                                        run folder            time
=============================================================================================  ====================  ===============
``python3 -m pytest bench/study/mismatch``                                                     pytest's own folders  1 s
``python3 bench/study/mismatch/mismatch_study.py``                                             ``build/mismatch``    7 to 11 min for
                                                                                                                     each candidate
``python3 bench/study/mismatch/mismatch_study.py --reuse``                                     ``build/mismatch``    2 s
``python3 bench/study/mismatch/mismatch_study.py --corners tt,ss_cold,ss_hot,ff_cold,ff_hot``  ``build/mismatch``    8.5 min
``python3 bench/study/mismatch/plot_mismatch.py``                                              ``build/mismatch``    2 s
=============================================================================================  ====================  ===============

The sample sets were simulated candidate by candidate with the same script. The first run covered
2.25, 3.0 and 4.5 µm² in the study range and the committed range, and ``--only r110_180_a6p75``
and ``--only r110_180_a9`` added the other two. ``--reuse`` then read all six sets again without
running them and wrote ``summary.csv``. Fitting and sizing take about 20 s for each candidate, and
the 41 runs of one candidate's sample set took 1226 to 1529 CPU seconds (431 s to 652 s on three
cores). These times were taken while other studies shared the machine.

===============  ========  ========  ==========  ==========  =========  ============
area             2.25 µm²  3.0 µm²   4.5 µm²     6.75 µm²    9.0 µm²    4.5 µm²
range            1.10 V    1.10 V    1.10 V      1.10 V      1.10 V     1.00 V
                 to 1.80   to 1.80   to 1.80     to 1.80     to 1.80    to 1.90
===============  ========  ========  ==========  ==========  =========  ============
CPU seconds      1226      1278      1287        1274        1311       1529
===============  ========  ========  ==========  ==========  =========  ============

The study writes each candidate into ``build/mismatch/NAME``: ``design_point.toml``, the sizing
table ``sizing.csv`` with its runs in ``size/``, the views in ``views/``, the configuration
``tiq_bank.toml``, signoff's run folder ``sim/transfer_tt_mc40`` with every sample's deck and logs,
its time in ``sim_time.toml``, the gain sweep in ``gain/``, and the tables ``sigma.csv`` (each k)
and ``samples.csv`` (each seed). The fit at L_c = 1.5 µm is in ``build/mismatch/fit_l1500``, and
``summary.csv`` holds one row for each candidate. ``--corners`` copies the supply deck beside the
candidate's own ``design.inc`` in ``supply_bench/``, because the committed deck includes the
committed range, and writes ``corners.csv``. ``--only NAME,NAME`` runs a subset, and
``plot_mismatch.py`` draws ``doc/study_mismatch.png`` from ``summary.csv`` and the ``sigma.csv``
tables.

A failed candidate prints its message, and the study exits with status 1. When a candidate of the
study range has failed, the study reports the pick as undecided.
