Skew corners and threshold bending
==================================

Every comparator of ``tiq_bank`` sets its threshold VT_k only by the width ratio of its
inverter, so the thresholds follow the ratio of nmos to pmos drive. The square-law switching
point

  VM = Vtn + (VDD − Vtn − \|Vtp\|) / (1 + r),  r = √(βn/βp)

stays affine in VT_k when Vtn or \|Vtp\| shifts, or when both betas scale together. Only a
change of βn/βp bends the thresholds away from the endpoint line. With Vtn = \|Vtp\| = 0.7 V, the
range 1.10 V to 1.80 V and βn +10 % with βp −10 %, the middle threshold drops 5.9 mV below the
line (−0.55 LSB of 10.7 mV). The case tested here was that the five signoff corners pass while
the skew corners sf and fs fail INL. This study simulates the bank to settle it.

The bank is the one that ``ketiq size`` and ``ketiq slices`` build at L_c = 1 µm and a range of
1.10 V to 1.80 V, the committed design point when the study ran. *Range and comparator length*
has since weighed other ranges and lengths on the same slices and the same reading, and it picks
the point that follows. This report stays at L_c = 1 µm and 1.10 V to 1.80 V so that its table
can be set beside the earlier one (`Changes against the earlier table`_). You can rerun every
number below with the commands in `Running the study`_.

Bank under test
---------------

The bench holds the 63 slices ``tiq_slice1`` to ``tiq_slice63`` as ``ketiq slices`` writes them,
each a selector, a comparator and three boosters. The selector is held in its active mode (sel at
VDD, selb at 0 V), so vin reaches each comparator gate through S1. VT_k is the vin at which t_k
rises through VDD/2. No mismatch or layout parasitics are included.

``ketiq size`` sizes each slice on the whole slice at tt 27 °C. Every comparator nmos keeps the
finger width of the smaller device, and the pmos, which the search refines on the 5 nm grid,
takes fingers of at most 1.85 µm at the estimate. The table gives the design point under the keys
of ``data/design_point.toml`` and the sizes that came out of it.

===========================  ==============================================================
item                         value
===========================  ==============================================================
supply and range             vdd 3.3 V, v_lo 1.10 V, v_hi 1.80 V
targets                      VT_k = 1.10 V + k · 0.70 V / 64
comparator                   sg13_hv_nmos and sg13_hv_pmos, l_um 1.0, small_w_um 4.5,
                             small_fingers 3, finger_max_um 1.85
comparator nmos              fingers of 1.5 µm, 4.5 µm in 3 fingers for k ≥ 18, 6 µm to
                             10.5 µm in 4 to 7 fingers for k ≤ 17
comparator pmos              4.47 µm to 29.75 µm in 3 to 17 fingers of 1.38 µm to 1.845 µm
booster                      count 3, nmos 0.5 µm / 0.45 µm, pmos 0.7 µm / 0.4 µm
selector                     S1 nmos and pmos 2 µm / 0.45 µm, S2 1 µm / 0.45 µm
square-law fit               ``data/hv_fit.toml``, taken at L = 1 µm
sizing residual at tt 27 °C  −0.395 mV to +0.367 mV (at most 0.036 LSB), within half a legal
                             pmos step of 0.57 mV to 0.82 mV
===========================  ==============================================================

Each corner takes two DC sweeps of all 63 slices in one ngspice process on one thread. The first
runs from 0.5 V to 2.8 V in 5 mV steps and brackets every transition. In the second, each slice's
vin sits at the sweep plus its own bracket centre, and the sweep covers ±3.5 mV in 10 µV steps.
The crossing is then bracketed within one 10 µV step, less than 0.002 LSB at the smallest LSB of
the table. At tt the readings agree with the thresholds of the sizing table to within its 1 µV
rounding.

For the square-law reading, one nmos and one pmos of 4.5 µm / 1 µm in one finger are swept at
\|Vds\| = VDD/2, and a line through √Id over \|Vgs\| = 1.1 V to 1.8 V gives Vt and β. The
table quotes βn/βp relative to tt 27 °C, together with the worst INL that the square law
predicts from that ratio and the fitted thresholds. Note that this device has neither the 1.5 µm
nmos fingers nor the narrow pmos fingers of the comparators.

Results
-------

All rows come from the run folder ``build/skew/corners`` (``summary.csv``). DNL and INL use the
endpoint fit with the thresholds in index order, and the limit is ±0.5 LSB for both. The column
k gives the slice of the largest \|INL\|.

==================  ======  ======  ======  ======  ======  ===  =====  =======  =======
corner              LSB mV  DNL     DNL     INL     INL     k    βn/βp  square   verdict
                            min     max     min     max          rel.   law
==================  ======  ======  ======  ======  ======  ===  =====  =======  =======
tt 27 °C            10.936  −0.051  +0.070  −0.053  +0.018  24   1.000  0.000    pass
ss −40 °C           9.710   −0.058  +0.088  −0.412  0.000   33   1.078  −0.190   pass
ss 85 °C            11.151  −0.085  +0.089  −0.001  +0.310  31   0.921  +0.209   pass
ff −40 °C           10.723  −0.066  +0.107  −0.535  0.000   33   1.130  −0.310   FAIL
ff 85 °C            12.120  −0.073  +0.083  −0.008  +0.236  31   0.943  +0.151   pass
sf 27 °C            11.026  −0.051  +0.071  −0.020  +0.166  30   0.944  +0.147   pass
fs 27 °C            10.853  −0.053  +0.069  −0.193  0.000   24   1.060  −0.148   pass
sf −40 °C           10.309  −0.059  +0.103  −0.325  0.000   33   1.039  −0.098   pass
sf 85 °C            11.711  −0.080  +0.087  0.000   +0.423  31   0.879  +0.331   pass
fs −40 °C           10.115  −0.066  +0.094  −0.620  0.000   33   1.171  −0.399   FAIL
fs 85 °C            11.553  −0.083  +0.084  −0.020  +0.126  31   0.986  +0.036   pass
ff 85 °C 3.0 V      10.418  −0.076  +0.082  −0.005  +0.373  31   0.938  +0.163   pass
ss −40 °C 3.0 V     8.006   −0.056  +0.082  −0.190  0.000   42   1.076  −0.187   pass
sf 85 °C 3.0 V      9.994   −0.083  +0.087  0.000   +0.554  31   0.876  +0.340   FAIL
fs −40 °C 3.0 V     8.430   −0.060  +0.089  −0.376  0.000   42   1.169  −0.394   pass
ff −40 °C 3.6 V     12.498  −0.075  +0.111  −0.736  0.000   33   1.131  −0.313   FAIL
fs −40 °C 3.6 V     11.872  −0.077  +0.101  −0.858  0.000   33   1.172  −0.402   FAIL
sf 85 °C 3.6 V      13.488  −0.076  +0.088  −0.004  +0.307  40   0.881  +0.325   pass
==================  ======  ======  ======  ======  ======  ===  =====  =======  =======

``build/skew/fig/skew_inl.png`` plots the INL of every corner against the slice index, from
``build/skew/corners``.

The case does not hold as stated. At 27 °C the kit's sf and fs corners move βn/βp by only
−5.6 % and +6.0 %, and most of their difference from tt is a Vt shift of 21 mV to 26 mV in
opposite directions, which does not bend the thresholds. Their INL stays within +0.166 LSB and
−0.193 LSB. At 3.3 V it is a signoff corner that fails, ff −40 °C at −0.535 LSB, together with
fs −40 °C at −0.620 LSB. The same point is candidate ``r110_180_l1p0`` of *Range and comparator
length*, whose sizing table is identical, and that study reads the same −0.535 LSB there.

The mechanism is right, however. The worst INL at 3.3 V falls as the fitted βn/βp rises, in the
trend that the square law predicts, and the corners at −40 °C lie well below its curve.
Temperature moves βn/βp as much as the skew models do (−8 % to +13 % at ss and ff), so ss and ff
are not equal changes of both betas once temperature is included, and the extremes combine skew
with temperature. Taken against the INL at tt (the bow of
`Changes against the earlier table`_), the model reads sf and fs at 27 °C to within 0.005 LSB.
It falls short by 0.09 to 0.12 LSB at 85 °C and by 0.19 to 0.20 LSB at −40 °C. At ss, ff and
fs −40 °C, 0.08 to 0.11 LSB of the shortfall comes from the narrow comparator fingers, which its
device does not have.

``build/skew/fig/skew_square_law.png`` plots the worst INL against the fitted βn/βp of each
3.3 V corner, with the square-law curve for the tt thresholds, from ``build/skew/corners``.

Supply moves the bending as well. Going to 3.0 V shifts INL positive, and 3.6 V shifts it negative,
so sf 85 °C fails at 3.0 V (+0.554 LSB), and ff −40 °C and fs −40 °C, which already fail at 3.3 V,
reach −0.736 LSB and −0.858 LSB at 3.6 V. Five of the 18 corners fail. The corners of the
specification are all at 3.3 V, so the failures at 3.0 V and 3.6 V gate no row today, but the
failure at ff −40 °C and 3.3 V does. This point fails the binding INL limit on the schematic alone,
before mismatch and extraction.

No corner exceeds 0.111 LSB of DNL. At tt the DNL of −0.051 LSB to +0.070 LSB is the sizing
residual. The cold corners take their largest DNL at k = 38, where the pmos goes from 6 to 7
fingers (sf −40 °C at k = 22), and each change of the pmos finger count steps the DNL at the cold
and hot corners. Against tt, the step after k = 22, where the pmos fingers narrow from 1.84 µm (3
fingers) to 1.425 µm (4 fingers), moves the DNL by +0.062 to +0.091 LSB at −40 °C and by −0.045 to
−0.071 LSB at 85 °C.

Changes against the earlier table
---------------------------------

The earlier table came from a sizer and netlister written for this study alone, since removed.
Its bench held 63 lone chains, each a comparator of one finger per device followed by three
boosters of 1.0/0.45 µm and 1.48/0.40 µm, with vin on the comparator gate and no selector. Its
sizing residual was at most 0.11 mV. Against it, five corners fail instead of three, and
ff −40 °C and fs −40 °C now fail at 3.3 V, where the earlier table passed every corner. DNL spans
−0.085 LSB to +0.111 LSB instead of ±0.057 LSB.

The table compares the bow of each corner, its INL less the INL of the same slice at tt 27 °C,
taken at the slice where the difference is largest. The bow takes out most of the sizing
residual. The earlier chains sat within 0.012 LSB of the line at tt, so their INL stands for
their bow. The last column is a copy of the netlist of this run with every comparator device set
to one finger, described below.

==================  ===========  =======  ==========
corner              earlier      bow      bow, one
                    worst INL    now      finger
==================  ===========  =======  ==========
ss −40 °C           −0.294       −0.384   −0.299
ss 85 °C            +0.333       +0.330
ff −40 °C           −0.440       −0.513   −0.433
ff 85 °C            +0.251       +0.242
sf 27 °C            +0.152       +0.150
fs 27 °C            −0.153       −0.152
sf −40 °C           −0.238       −0.301
sf 85 °C            +0.435       +0.432
fs −40 °C           −0.489       −0.594   −0.481
fs 85 °C            +0.155       +0.145
ff 85 °C 3.0 V      +0.418       +0.381
ss −40 °C 3.0 V     +0.139       −0.145
sf 85 °C 3.0 V      +0.601       +0.561
fs −40 °C 3.0 V     −0.212       −0.346
ff −40 °C 3.6 V     −0.712       −0.712
fs −40 °C 3.6 V     −0.791       −0.829
sf 85 °C 3.6 V      +0.284       +0.323
==================  ===========  =======  ==========

The bows come from ``build/skew/corners`` and ``build/skew/variant_one_finger``. Four causes
were examined.

The sizer now keeps the nearer of two legal pmos widths, so each threshold sits up to half a
step off its target (0.395 mV at most here), against 0.11 mV before. That puts −0.053 LSB to
+0.018 LSB of INL and −0.051 LSB to +0.070 LSB of DNL into tt, and the same residual rides on
every corner. It moves the INL of the results table away from the bow by up to 0.05 LSB either
way.

The selector and the smaller booster change the bow by about 0.01 LSB at most at 3.3 V. At 27 °C
and 85 °C the bow lies within 0.010 LSB of the earlier table, although the slices carry both. A
run with the earlier booster sizes (``build/skew/variant_booster``, sized afresh) gives a worst
INL within 0.013 LSB of this run at every signoff and skew corner, and −0.535 LSB at ff −40 °C in
both. S1 carries only leakage in a DC sweep, so the selector is not expected to move a threshold,
and no run takes it out alone.

The finger split is the main change at −40 °C, where the bow grew by 0.063 to 0.105 LSB. The
earlier comparators had one finger per device, while here the nmos has fingers of 1.5 µm and the
pmos fingers of 1.38 µm to 1.845 µm. With every comparator device set to one finger at unchanged
widths, the bow at ss, ff and fs −40 °C falls by 0.08 to 0.11 LSB and comes back to within
0.008 LSB of the earlier table. That netlist is not resized, so its own INL at tt reaches
−0.289 LSB, and only its bow is compared.

The hv nmos threshold falls as its finger narrows, and more so when cold. Against a 10 µm
finger, a 1.5 µm finger has Vtn 57 mV lower and k per square 0.940 at tt 27 °C, but 84 mV lower
and 0.957 at ff −40 °C (74 mV and 0.989 at ss −40 °C, 42 mV to 45 mV at 85 °C). The narrow
fingers therefore do not follow a wide device across the corners. The pmos threshold stays within
2 mV of the wide finger, but its k per square rises by 1.2 % to 1.8 % from 1.95 µm to 1.45 µm
fingers, which gives the DNL steps at the pmos finger-count changes. These device figures come
from a sweep of diode-connected devices of four fingers at tt and the four other signoff corners
(run folder ``build/review_sizing``, ``devfit.txt``), whose script is kept only in that folder and
is not part of the repository.

At 3.0 V and 3.6 V the bow moves with the supply by 0.03 to 0.07 LSB less than it did in the
lone chains, except at ss −40 °C, whose bow at 3.0 V turned from +0.139 LSB to −0.145 LSB. The
variants ran at 3.3 V only, so they do not separate the cause there.

``build/skew/fig/skew_alternatives.png`` plots the worst \|INL\| of this run and of the booster
variant at each corner, from ``build/skew/corners`` and ``build/skew/variant_booster``.

The sizing options that this report used to compare, a narrower range and other comparator
lengths, are covered by *Range and comparator length*, which sizes sixteen pairs of range and L_c
on the same slices and the same reading.

Running the study
-----------------

You need ngspice, ``$PDK_ROOT`` pointing at the kit, the release build of ``ketiq``
(``cargo build --release``) and the Python packages of ``requirements.txt``. Run every command
from the repository root. Each run folder receives its own copy of the ``ketiq`` binary, every
ngspice run gets its own folder with a copy of the kit's ``.spiceinit``, and every ngspice process
uses one thread. ``corners.py`` runs ``ketiq size`` and then the corners with four ngspice
processes at a time (``--jobs``, 1 to 4). The times were taken on this machine.

===========================================  ==================================  =====
command                                      run folder                          time
===========================================  ==================================  =====
``python3 -m pytest bench/study bench/fit``  pytest's own temporary folders      4 s
``python3 bench/study/skew/corners.py``      ``build/skew/corners``              129 s
booster variant, below                       ``build/skew/variant_booster``      89 s
one-finger variant, below                    ``build/skew/variant_one_finger``   22 s
``plot_skew.py``, below                      ``build/skew/fig``                  2 s
===========================================  ==================================  =====

``corners.py`` writes the sizing table ``sizing.csv`` with the runs of ``ketiq size`` in
``size/``, the netlist ``slices.spice``, one folder per corner with its decks, logs, ``vt.csv``
and the drive sweep of the square-law reading, and ``summary.csv`` with every column of the
results table. ``--groups`` picks among ``signoff``, ``skew``, ``supply`` (3.0 V) and ``high``
(3.6 V), and tt 27 °C runs in every case. ``--sizing`` takes an existing sizing table instead of
running ``ketiq size``.

Without options, ``corners.py`` takes ``data/design_point.toml`` and ``data/hv_fit.toml``, which
held this point when it ran. Once the committed point has moved, write the values of
`Bank under test`_ into a copy of ``data/design_point.toml`` at ``build/skew/design.toml``, fit
the devices at 1 µm and pass both::

  python3 bench/fit/fit_hv.py --length 1 --out build/skew/fit/hv_fit.toml --build build/skew/fit
  python3 bench/study/skew/corners.py --design build/skew/design.toml \
      --fit build/skew/fit/hv_fit.toml

The booster variant is a copy of the design point with the earlier booster sizes. Take
``build/skew/design.toml`` as its source and add ``--fit`` once the committed point has moved::

  mkdir -p build/skew/variant_booster
  sed -e 's/^wn_um = 0.5$/wn_um = 1.0/' -e 's/^wp_um = 0.7$/wp_um = 1.48/' \
      data/design_point.toml > build/skew/variant_booster/design.toml
  python3 bench/study/skew/corners.py --design build/skew/variant_booster/design.toml \
      --groups signoff,skew --out build/skew/variant_booster

The one-finger variant has no script of its own. It sets ``ng=1`` on the comparator devices,
the only ones at 1 µm, in a copy of the netlist of this run and reads it at four corners with
``bench/study/bank.py``::

  mkdir -p build/skew/variant_one_finger
  sed '/ l=1u /s/ng=[0-9]*/ng=1/' build/skew/corners/slices.spice \
      > build/skew/variant_one_finger/slices.spice
  python3 - <<'EOF'
  import sys
  sys.path.insert(0, "bench/study")
  import bank
  from bank import Corner

  folder = "build/skew/variant_one_finger"
  corners = [Corner("tt", 27), Corner("ss", -40), Corner("ff", -40), Corner("fs", -40)]
  jobs = [(f"{folder}/slices.spice", corner, f"{folder}/{corner.name}") for corner in corners]
  bank.measure_corners(jobs, 4)
  EOF

The bows are read from the ``vt.csv`` files of a run folder, ``build/skew/corners`` for the
column of this run and ``build/skew/variant_one_finger`` for the one-finger column::

  python3 - build/skew/corners <<'EOF'
  import sys
  from pathlib import Path
  sys.path[:0] = ["bench/study", "bench"]
  import bank
  from post.linearity import linearity

  folder = Path(sys.argv[1])
  tt = linearity(bank.read_thresholds(folder / "tt_27" / "vt.csv")).inl
  for path in sorted(folder.glob("*/vt.csv")):
      bow = linearity(bank.read_thresholds(path)).inl - tt
      k = abs(bow).argmax()
      print(f"{path.parent.name}: {bow[k]:+.3f} LSB at k = {k + 1}")
  EOF

The figures are drawn from ``build/skew/corners`` into ``build/skew/fig``, the comparison with
the booster variant only when it is named::

  python3 bench/study/skew/plot_skew.py --label "L_c 1 um, 1.10 to 1.80 V" \
      --alternative "old booster=build/skew/variant_booster"

A failed simulation, a missing crossing, an unparsed data line, a missing kit or a failed
``ketiq`` call stops ``corners.py`` with an error, and never yields a reading.
