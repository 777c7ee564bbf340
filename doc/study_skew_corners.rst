Skew corners and threshold bending
==================================

Every comparator of ``tiq_bank`` sets its threshold VT_k only by the width ratio of its
inverter, so the thresholds follow the ratio of nmos to pmos drive. The square-law switching
point

  VM = Vtn + (VDD − Vtn − \|Vtp\|) / (1 + r),  r = √(βn/βp)

stays affine in VT_k when Vtn or \|Vtp\| shifts, or when both betas scale together. Only a
change of βn/βp bends the thresholds away from the endpoint line. With Vtn = \|Vtp\| = 0.7 V, the range
1.10 V to 1.80 V and βn +10 % with βp −10 %, the middle threshold drops 5.9 mV below the line
(−0.55 LSB of 10.7 mV). The case tested here was that the five signoff corners pass while the
skew corners sf and fs fail INL. This study simulates the bank to settle it. You can rerun
every number below with the commands in `Running the study`_.

Bank under test
---------------

The bench holds 63 lone chains, each a comparator inverter followed by three identical
boosters, with vin driving the comparator gate. VT_k is the vin at which the chain output t_k crosses
VDD/2. No selector switches, mismatch or layout parasitics are included.

============================  ===========================================================
item                          value
============================  ===========================================================
comparator                    sg13_hv_nmos and sg13_hv_pmos, L_c = 1 µm, one finger
smaller device                W = 4.5 µm (4.5 µm²), pmos for k ≤ 18, nmos above
larger device                 searched on the 5 nm grid, 4.535 µm to 30.695 µm
booster                       nmos 1.00 µm / 0.45 µm, pmos 1.48 µm / 0.40 µm, VM 1.4496 V at tt
targets                       VT_k = 1.10 V + k · 0.70 V / 64
sizing residual at tt 27 °C   −0.107 mV to +0.110 mV (at most 0.01 LSB)
============================  ===========================================================

Each corner takes two DC sweeps of all 63 chains on one ngspice thread. The first runs from
0.5 V to 2.8 V in 5 mV steps and brackets every transition. In the second, each gate sits at
vin plus its own bracket centre and vin sweeps ±3.5 mV in 10 µV steps. Note that the chain
output switches within one 10 µV step, so the reading error is below 0.001 LSB, where a 0.5 mV
step would leave up to 0.023 LSB.

For the square-law reading, one nmos and one pmos of 4.5 µm / 1 µm are swept at
\|Vds\| = VDD/2, and a line through √Id over \|Vgs\| = 1.1 V to 1.8 V gives Vt and β. The
tables quote βn/βp relative to tt 27 °C, together with the worst INL that the square law
predicts from that ratio and the fitted thresholds.

Results
-------

All rows come from ``build/skew/corners`` (see `Running the study`_). DNL and INL use the
endpoint fit with the thresholds in index order, and the limit is ±0.5 LSB for both. The column
k gives the slice of the largest \|INL\|.

==================  ======  ======  ======  ======  ======  ===  =====  =======  =======
corner              LSB mV  DNL     DNL     INL     INL     k    βn/βp  square   verdict
                            min     max     min     max          rel.   law
==================  ======  ======  ======  ======  ======  ===  =====  =======  =======
tt 27 °C            10.938  −0.020  +0.019  −0.008  +0.012  18   1.000  −0.000   pass
ss −40 °C           9.567   −0.050  +0.022  −0.294  +0.007  19   1.078  −0.190   pass
ss 85 °C            11.289  −0.020  +0.032  +0.000  +0.333  30   0.921  +0.209   pass
ff −40 °C           10.531  −0.049  +0.026  −0.440  +0.000  26   1.130  −0.310   pass
ff 85 °C            12.252  −0.019  +0.032  +0.000  +0.251  20   0.943  +0.151   pass
sf 27 °C            11.027  −0.016  +0.023  +0.000  +0.152  32   0.944  +0.147   pass
fs 27 °C            10.855  −0.024  +0.016  −0.153  +0.000  35   1.060  −0.148   pass
sf −40 °C           10.132  −0.045  +0.022  −0.238  +0.010  19   1.039  −0.098   pass
sf 85 °C            11.849  −0.026  +0.037  +0.000  +0.435  30   0.879  +0.331   pass
fs −40 °C           9.957   −0.054  +0.030  −0.489  +0.000  26   1.171  −0.399   pass
fs 85 °C            11.683  −0.020  +0.027  +0.000  +0.155  20   0.986  +0.036   pass
ff 85 °C 3.0 V      10.532  −0.020  +0.034  +0.000  +0.418  25   0.938  +0.163   pass
ss −40 °C 3.0 V     7.926   −0.048  +0.032  −0.038  +0.139  10   1.076  −0.187   pass
sf 85 °C 3.0 V      10.115  −0.032  +0.040  −0.000  +0.601  27   0.876  +0.340   FAIL
fs −40 °C 3.0 V     8.332   −0.051  +0.024  −0.212  +0.040  19   1.169  −0.394   pass
ff −40 °C 3.6 V     12.248  −0.051  +0.039  −0.712  +0.000  29   1.131  −0.313   FAIL
fs −40 °C 3.6 V     11.652  −0.057  +0.044  −0.791  +0.000  29   1.172  −0.402   FAIL
sf 85 °C 3.6 V      13.648  −0.021  +0.036  +0.000  +0.284  32   0.881  +0.325   pass
==================  ======  ======  ======  ======  ======  ===  =====  =======  =======

``plot_skew.py`` draws the INL of every corner against the slice index into
``build/skew/fig/skew_inl.png``.

The case does not hold as stated. At 27 °C the kit's sf and fs corners move βn/βp by only
−5.6 % and +6.0 %, and most of their difference from tt is a Vt shift of about 25 mV in
opposite directions, which does not bend the thresholds. Their INL stays within ±0.153 LSB.

The mechanism is right, however. The worst INL of every 3.3 V corner follows the fitted
βn/βp along the square-law curve, and the model reads the 27 °C skew corners to within
0.005 LSB. It underestimates the corners at −40 °C and 85 °C by up to 0.14 LSB. Temperature
moves βn/βp as much as the skew models do (−8 % to +13 % at ss and ff), so ss and ff are not
equal changes of both betas once temperature is included. The extremes therefore combine skew
with temperature. fs −40 °C reaches −0.489 LSB and sf 85 °C +0.435 LSB, and the signoff
corner ff −40 °C already reaches −0.440 LSB. Every corner at 3.3 V passes, with 0.011 LSB to
spare at fs −40 °C.

``build/skew/fig/skew_square_law.png`` plots the worst INL against the fitted βn/βp of each
3.3 V corner, with the square-law curve for the tt thresholds.

The boosters do not cause the bending. Read at the comparator output (``--stages 0``, run
folder ``build/skew/comparator_only``), the same comparators give INL within 0.03 LSB of the
chain reading at every 3.3 V corner.

Supply moves the bending as well. Going to 3.0 V shifts INL positive, and 3.6 V shifts it
negative, so sf 85 °C fails at 3.0 V (+0.601 LSB) and ff −40 °C and fs −40 °C fail at 3.6 V
(−0.712 and −0.791 LSB). The specification binds its rows at 3.3 V only and asks for the
thresholds at 3.0 V and 3.6 V in the datasheet, so these failures gate nothing today, but a
sensor node that runs its converter from a harvested supply will meet them.

The small step in every cold curve near k = 19 sits where the smaller device changes from
pmos to nmos. It holds the largest \|DNL\| of the cold corners, and no corner exceeds
0.057 LSB of DNL.

Sizing options
--------------

Four other banks were sized at tt and run over the same corners. Each is named by the folders
of its runs, listed in `Running the study`_.

=========================  ===========  ===========  ===========  ===========  ============
bank                       worst INL    worst INL    worst INL    worst INL    corners
                           signoff      skew 3.3 V   3.0 V        3.6 V        that fail (of 18)
=========================  ===========  ===========  ===========  ===========  ============
L_c 1 µm, 1.10 to 1.80 V   −0.440       −0.489       +0.601       −0.791       3
L_c 1 µm, 1.15 to 1.75 V   −0.423       −0.470       +0.528       −0.723       3
L_c 1.5 µm                 −0.361       −0.387       +0.513       −0.662       3
L_c 2 µm                   −0.309       +0.333       +0.473       −0.586       2
L_c 0.5 µm                 −0.556       −0.796       +0.736       −0.971       10
=========================  ===========  ===========  ===========  ===========  ============

``build/skew/fig/skew_alternatives.png`` plots the worst \|INL\| of each bank at each corner.

A narrower range helps little: 1.15 V to 1.75 V gains only 0.02 LSB at the worst corner and
costs 14 % of the LSB. A longer comparator helps more. L_c = 2 µm brings the worst 3.3 V
corner to 0.333 LSB and passes every 3.0 V corner, at the same total gate area (about
1 070 µm² against 1 050 µm²). L_c = 0.5 µm fails the signoff corners ss −40 °C and ff −40 °C.
These results suggest the following for sizing.

* Add fs −40 °C and sf 85 °C to the corners at which the bank is signed off, because they are
  the worst process and temperature pairs and L_c = 1 µm passes them with almost no margin.
* Keep L_c at 1.5 µm or above if the bank must keep margin for mismatch, which this study
  leaves out. At a fixed area of the smaller device, W/L falls as 1/L_c², so the comparator
  current and speed drop with it, and the speed study must settle the trade.
* Decide which supply tolerance the bank must meet. No bank here passes ff −40 °C or
  fs −40 °C at 3.6 V.

Running the study
-----------------

You need ngspice, ``$PDK_ROOT`` pointing at the kit, and Python with numpy, matplotlib and
pytest. Run every command from the repository root. Each run folder under ``build/skew``
receives its own copy of the kit's ``.spiceinit``, and every ngspice process uses one thread.
The corner script runs two corners at a time. The times were taken on this machine.

======================================================  ================================  =====
command                                                 run folder                        time
======================================================  ================================  =====
``python3 -m pytest bench/study/skew``                  pytest's own temporary folders    1 s
``python3 bench/study/skew/size_bank.py``               ``build/skew/size``               79 s
``python3 bench/study/skew/corners.py``                 ``build/skew/corners``            122 s
``corners.py --stages 0``, options below                ``build/skew/comparator_only``    13 s
``python3 bench/study/skew/plot_skew.py``               ``build/skew/fig``                2 s
======================================================  ================================  =====

The comparator reading takes ``--groups signoff,skew --stages 0 --out
build/skew/comparator_only``.

Each bank of `Sizing options`_ is sized with ``size_bank.py --out FOLDER/size`` plus the
options below, and then run with ``corners.py --sizes FOLDER/size/sizes.csv --out
FOLDER/corners``.

===========================  ================================  ===========================  ======  =======
bank                         ``size_bank.py`` options          FOLDER                       sizing  corners
===========================  ================================  ===========================  ======  =======
L_c 1 µm, 1.15 to 1.75 V     ``--v-lo 1.15 --v-hi 1.75``       ``build/skew/alt_range``     87 s    133 s
L_c 1.5 µm                   ``--length 1.5``                  ``build/skew/alt_l15``       84 s    124 s
L_c 2 µm                     ``--length 2``                    ``build/skew/alt_l2``        94 s    122 s
L_c 0.5 µm                   ``--length 0.5``                  ``build/skew/alt_l05``       84 s    117 s
===========================  ================================  ===========================  ======  =======

The comparison figure takes each bank with ``--alternative``, for example
``plot_skew.py --alternative "L_c 2 um=build/skew/alt_l2/corners"``.

The sizing script writes ``sizes.csv`` with the widths, the measured tt thresholds and their
residuals. The corner script writes ``vt.csv`` in each corner's folder and ``summary.csv`` with
every column of the results table. A failed simulation, a missing crossing, an unparsed data
line or a missing kit stops either script with an error, and never yields a reading.
