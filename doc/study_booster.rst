Booster count and size
======================

Each slice of ``tiq_bank`` follows its comparator with an odd chain of identical boosters, and its
threshold VT_k is read where the chain's output t_k crosses VDD/2. At vin = VT_k the comparator's
output therefore sits at the threshold of the booster chain, which is close to the booster's own
threshold VM_B, and not at the comparator's own threshold VM_k. To first order the chain threshold
lies (VM_B − VM_k)/A_k from VM_k, where A_k is the comparator's small-signal gain (negative).
``ketiq size`` sizes every comparator on the whole chain at tt 27 °C, so this shift is absorbed at
tt, and only its change with the corner reaches the INL. This study measures the shift, its share of
the INL, the step time and the current for three and five boosters of two sizes, and picks the
count and size.

==========  ========  ============  ============  =====================
variant     boosters  nmos W/L µm   pmos W/L µm   booster gate area µm²
==========  ========  ============  ============  =====================
b3_n0p5     3         0.5 / 0.45    0.7 / 0.4     1.515
b5_n0p5     5         0.5 / 0.45    0.7 / 0.4     2.525
b3_n1       3         1.0 / 0.45    1.48 / 0.40   3.126
b5_n1       5         1.0 / 0.45    1.48 / 0.40   5.210
==========  ========  ============  ============  =====================

The gate area is the sum over the boosters of one slice. Every other value is that of the committed
design point: 1.00 V to 1.90 V, L_c = 1.5 µm, the smaller comparator device 3 µm wide in 2 fingers
(4.5 µm²), S1 of 2 µm nmos and pmos in one finger and S2 of 1 µm, both at 0.45 µm. ``b3_n0p5`` is
the committed point itself, and the larger booster is the one that the earlier skew study used.

Method
------

Each variant is prepared by ``bench/study/point.py``: the square-law fit at 1.5 µm, ``ketiq size``
on two jobs, ``ketiq gen`` and a sign-off configuration with the transfer, supply and step benches.
Sized afresh, ``b3_n0p5`` gives exactly the rows of ``data/tiq_sizing.csv``. ``b5_n0p5`` sizes to
the same widths, and the larger booster moves the pmos of five slices (k = 1, 2, 10, 25 and 38) by
one grid step each.

The shift is read by a DC deck of the study's own on the variant's generated ``tiq_bank.spice``. It
holds slices 1, 32 and 63 in their active mode (sel at VDD, selb at 0 V), and beside them a copy of
each of their comparators and one booster, each with its input tied to its output. A 5 mV sweep of
vin from 0.5 V to 2.8 V brackets each transition, and a second sweep of ±3.5 mV around each bracket
in 10 µV steps gives the readings below. Each corner takes two short ngspice runs in turn.

=================  ============================================================================
reading            definition
=================  ============================================================================
VT_k               vin where t_k crosses VDD/2 rising
VM_k               the self-biased copy of comparator k, where its input equals its output
VM_B               the self-biased booster
A_k                slope of the comparator output a against its gate g, from a least-squares line
                   over ±100 µV of g around vin = VT_k
estimate           (VM_B − VM_k)/A_k
shift              VT_k − VM_k, simulated
change             shift at the corner less the shift at tt, in the corner's LSB
shift bow          the change at k = 32 less the line through its values at k = 1 and 63, which is
                   the part of the shift that the endpoint fit leaves in the INL
=================  ============================================================================

The LSB of the probe readings is (VT_63 − VT_1)/62 of the same deck. The transfer bench then runs at
the five corners, the supply bench at tt and ff −40 °C, and the step bench at ss 85 °C, each through
``signoff sim --schematic --samples 0``. The INL bow is the INL of a corner less the INL at tt, slice
by slice, at the slice where it is largest. It takes out the sizing residual, which every corner
shares. At most two ngspice processes run at a time, each on one thread.

Shift of the committed booster
------------------------------

Every figure of this report comes from one run of ``booster_study.py`` in ``build/booster``
(``probes.csv``, ``transfer.csv`` and ``summary.csv``, with signoff's logs of each bench run). The
table gives the probe readings of ``b3_n0p5``.

=========  ==  ========  =======  ========  ===========  ========  ==========
corner     k   VM_k V    A_k      VM_B V    estimate mV  shift mV  change LSB
=========  ==  ========  =======  ========  ===========  ========  ==========
tt 27 °C   1   1.017357  −127.4   1.452085  −3.412       −3.533    0
tt 27 °C   32  1.450254  −124.4   1.452085  −0.015       −0.017    0
tt 27 °C   63  1.882747  −90.8    1.452085  +4.741       +3.519    0
ss −40 °C  1   1.065476  −139.0   1.438677  −2.686       −2.817    +0.058
ss −40 °C  32  1.446462  −145.5   1.438677  +0.054       +0.053    +0.006
ss −40 °C  63  1.830564  −135.2   1.438677  +2.899       +2.372    −0.092
ss 85 °C   1   1.019749  −126.9   1.476643  −3.600       −3.705    −0.012
ss 85 °C   32  1.468934  −122.0   1.476643  −0.063       −0.060    −0.003
ss 85 °C   63  1.909099  −87.9    1.476643  +4.921       +3.637    +0.008
ff −40 °C  1   1.010769  −127.3   1.423441  −3.242       −3.364    +0.012
ff −40 °C  32  1.425547  −130.1   1.423441  +0.016       +0.018    +0.003
ff −40 °C  63  1.850414  −100.2   1.423441  +4.259       +3.220    −0.022
ff 85 °C   1   0.970192  −111.9   1.465701  −4.427       −4.456    −0.059
ff 85 °C   32  1.453796  −104.3   1.465701  −0.114       −0.112    −0.006
ff 85 °C   63  1.931880  −64.0    1.465701  +7.281       +5.025    +0.096
=========  ==  ========  =======  ========  ===========  ========  ==========

The comparator output at VT_k lies within 0.7 mV of VM_B in every row of every variant, so the
booster chain's threshold is VM_B for this purpose. At tt the shift is about −3.5 mV at k = 1,
+3.5 mV at k = 63 and nearly zero at k = 32, where VM_32 lies within 2 mV of VM_B. VT_k of the probe deck agrees with the
transfer bench's reading of the same slice within 0.24 mV in every row of every variant, which is
inside the bench's own reading error of 0.25 mV.

The estimate holds within 5 % at k = 1 (−3.41 mV against −3.53 mV at tt), but it overstates the
shift at k = 63 by 35 % at tt and by 45 % at ff 85 °C. There the gain at VT_63 (−91 at tt, −64 at
ff 85 °C) is well below the gain at VT_1, and the comparator output must swing 0.43 V from VM_63 to
reach VM_B, over which the gain is not constant. The figures below therefore use the simulated
shift.

Across the corners VM_B moves from 1.423 V (ff −40 °C) to 1.477 V (ss 85 °C) and A_k from −64 to
−146, and the shift at k = 63 runs from 2.37 mV to 5.03 mV. Against tt the end shifts change by up
to 0.096 LSB (ff 85 °C at k = 63), but the two ends change with opposite signs while the middle
hardly moves. The change is thus mostly a slope, which the endpoint fit removes, and the shift bow
is at most 0.025 LSB (ff 85 °C). The worst INL bows of the transfer bench are 0.31 LSB at ss 85 °C
and 0.39 LSB at ff −40 °C, from the change of the comparators' drive ratio that the range study
describes, so the booster's share is less than a tenth of them. The estimate would give a shift bow of
0.055 LSB, about twice the simulated one, because of its error at k = 63.

Variants
--------

The linearity figures come from the transfer bench at the five corners. Worst INL and DNL are the
extremes of greatest magnitude over the corners, and kept means both are within 0.40 LSB.

==========  =====================  ===========  ==================  ==================  ===================  ====
variant     VM_B V                 shift bow    worst INL           worst DNL           INL bow              kept
            tt / ss 85 / ff −40    LSB          LSB (corner)        LSB (corner)        LSB (corner, k)
==========  =====================  ===========  ==================  ==================  ===================  ====
b3_n0p5     1.452 / 1.477 / 1.423  −0.0247      −0.393 (ff −40)     +0.135 (ff −40)     −0.395 (ff −40, 37)  yes
b5_n0p5     1.452 / 1.477 / 1.423  −0.0245      −0.393 (ff −40)     +0.135 (ff −40)     −0.395 (ff −40, 37)  yes
b3_n1       1.457 / 1.487 / 1.424  −0.0230      −0.409 (ff −40)     −0.100 (ss 85)      −0.383 (ff −40, 41)  no
b5_n1       1.457 / 1.487 / 1.424  −0.0228      −0.409 (ff −40)     −0.100 (ss 85)      −0.383 (ff −40, 41)  no
==========  =====================  ===========  ==================  ==================  ===================  ====

The step times are those of the step bench at ss 85 °C, and the current is the 6-bit mean of the
supply bench.

==========  ===========  =============  ==========  ==========  =============
variant     full scale   full scale     t_valid ns  i6 mA tt    i6 mA ff −40
            up ns        down ns
==========  ===========  =============  ==========  ==========  =============
b3_n0p5     13.86        10.25          13.86       3.634       5.040
b5_n0p5     13.99        10.37          13.99       3.634       5.040
b3_n1       14.15        10.94          14.15       3.669       5.088
b5_n1       14.28        11.06          14.28       3.669       5.088
==========  ===========  =============  ==========  ==========  =============

Five boosters leave the threshold where three put it. VM_B is the same booster, and the two extra
stages only sharpen the edge, so the shift differs by at most 5 µV and the INL and DNL extremes by at
most 0.003 LSB at every corner. With the smaller booster the two stages add 0.13 ns to the
full-scale step up and 0.12 ns to 0.14 ns to every one-code step (0.11 ns to 0.13 ns with the
larger), and 1.01 µm² of gate area to every slice (2.08 µm² with the larger). The mean current does not
change, because the extra stages switch only in the slice that is crossing.

The larger booster raises VM_B by 5 mV at tt and by 10 mV at ss 85 °C, and its shift bow stays
within 0.002 LSB of the smaller one. Its INL bow is 0.012 LSB smaller, and its worst INL is 0.016 LSB
larger because its sizing differs at five slices and its INL at tt already reaches −0.061 LSB
(−0.055 LSB with the smaller booster). Both differences lie within the transfer bench's reading
error of 0.018 LSB per threshold, so the transfer bench cannot separate the two sizes by INL. Its
gates load the comparator output twice as much. The full-scale step takes 0.30 ns longer up and
0.69 ns longer down, the one-code steps 0.18 ns to 0.99 ns longer, and the current rises by 0.035 mA
at tt and 0.048 mA at ff −40 °C.

Every variant misses the binding step row (at most 10 ns) at ss 85 °C by about 4 ns. In every run
the last output to settle is t63 after the full-scale step up, where the comparator sits behind S1
at the top of the range, so the input network and not the booster sets the step time.

``study_booster.png`` plots the shift at the three probes, the shift bow and the INL extremes
against the corner, one colour per variant, with the five-booster chains dashed. The lines of each
size lie on top of each other.

.. image:: study_booster.png

Rule
----

A variant is kept when its worst \|INL\| and \|DNL\| over the five corners are at most 0.40 LSB, the
margin that the range study holds the design point to, and its 6-bit current is at most 12 mA at tt
and at ff −40 °C. Among the kept variants the rule finds the least step time t_valid at ss 85 °C,
because the binding step row is the one the design point misses. Every kept variant within 0.1 ns
of it, the step bench's largest time step, counts as equally fast, and among those the rule takes
the fewest boosters and then the smallest booster gate area. The booster hardly moves linearity, so
the rule lets speed decide, and area and current where speed does not.

The rule picks ``b3_n0p5``, three boosters of nmos 0.5/0.45 µm and pmos 0.7/0.4 µm, which is the
committed booster, so the design point does not change. It is also the fastest of the four, so the
pick does not rest on the 0.009 LSB by which the larger booster misses the 0.40 LSB margin, a
difference that lies within the reading error. No variant is faster than 13.86 ns at ss 85 °C, and
the step row is left to the speed study.

Running the study
-----------------

You need ngspice, ``$PDK_ROOT`` pointing at the kit, signoff, the release build of ``ketiq``
(``cargo build --release``) and the Python packages of ``requirements.txt``. Put the project's
virtual environment first on ``PATH``, because signoff runs the post scripts with the ``python3``
that it finds there and ``settle.py`` needs spicelib. The study checks this and stops before any
run when it fails. Run every command from the repository root. The times were taken on this
machine while other studies shared it.

================================================  ==============================  =====
command                                           run folder                      time
================================================  ==============================  =====
``python3 -m pytest bench/study/booster``         pytest's own temporary folders  1 s
``python3 bench/study/booster/booster_study.py``  ``build/booster``               836 s
``python3 bench/study/booster/plot_booster.py``   ``build/booster``               1 s
================================================  ==============================  =====

The study copies the ``ketiq`` binary into ``build/booster`` and makes the fit once in
``build/booster/fits``. Each variant has its own folder ``build/booster/NAME`` with the design point,
``sizing.csv`` and the runs of ``ketiq size`` in ``size/``, the netlist in ``views/``, the sign-off
configuration ``tiq_bank.toml``, one folder per bench and corner under ``sim/`` with signoff's own
logs, and the probe decks, logs and data under ``probe/``. The study then writes ``probes.csv``,
``transfer.csv``, ``summary.csv``, ``booster.png`` and ``chosen.txt`` into ``build/booster``, and
``posts.sha256`` names the versions of ``linearity.py`` and ``settle.py`` that made the figures.

``--only NAME,NAME`` runs a subset of the variants, and ``--reuse-sizing`` keeps a variant's sizing
table when its folder already holds the same design point. A failed preparation, simulation or
reading stops that variant with its message and never yields a figure. The study then reports the
pick as undecided and exits with status 1.
