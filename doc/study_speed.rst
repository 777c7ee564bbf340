Speed of the bank
=================

The slowest event of the bank is a full-scale step. vin moves by the whole range through the
100 Ω source, every comparator gate follows it through its S1, and the last comparator must then
resolve an overdrive of half an LSB, starting with its output at the rail. This study reads that
time on the step bench itself (``bench/tiq_bank/step.sp`` with ``bench/post/settle.py``), on the
bank's schematic with the decoder and every slice of each candidate sized by ``ketiq size``, and
trades it against linearity, current and matching. It commits the design point that the layout is
drawn for.

Candidates and rule
-------------------

Each candidate sets the range, the comparator length L_c, the smaller device of each comparator
(its width and finger count, which fix the area floor and the nmos finger width of every slice),
and S1's width and finger count. The boosters stay as the booster study picks them (three of
0.5/0.45 µm and 0.7/0.4 µm). ``bench/study/speed/speed_study.py`` prepares a candidate with
``bench/study/point.py`` and runs the step bench at ss 85 °C and the supply bench at ff −40 °C; with
``--full`` it adds the step at ss −40 °C and ff −40 °C and the transfer bench at the five corners.
``summary.py`` writes the table and the plot below.

A candidate is kept when its slowest step over the three step corners is at most 10 ns, its worst
\|INL\| and \|DNL\| over the five corners are at most 0.40 LSB (design review W3) and its 6-bit
current is at most 12 mA. Among the kept candidates the rule takes the widest range, for the LSB
that matching needs (see *Mismatch of the bank*), and then the fastest. The plan's aim of 7 ns at
ss 85 °C before extraction is reported beside the pick and does not gate it.

Results
-------

All figures come from the run folder ``build/speed`` (``results.csv``, ``table.csv``). Times are
t_valid_ns, the worst of the eight steps, and the full-scale step up sets it in every candidate.
The current was read with the supply bench's sweep over 1.00 V to 1.90 V for every candidate, so
for the narrower ranges it is the mean over a slightly wider sweep.

===============================  ========  =======  =======  =======  =======  ========  ========
candidate                        area µm²  ss 85    ss −40   ff −40   i6 mA    worst     worst
                                           ns       ns       ns       ff −40   INL LSB   DNL LSB
===============================  ========  =======  =======  =======  =======  ========  ========
r100_190_l1p5_a4p5_s2x1          4.5       13.86                      5.04
r100_190_l1p5_a4p5_s4x2          4.5       11.61                      5.04
r100_190_l1p5_a4p5_s6x3          4.5       11.13                      5.04
r100_190_l1p5_a3_s6x3_f1         3         10.42    8.76     7.41     3.47     −0.367    −0.107
r110_180_l1p5_a4p5_s6x3          4.5       10.40                      4.80
r110_180_l1p5_a3_s2x1            3         9.92                       3.45
r110_180_l1p5_a3_s4x2            3         9.08     8.01     6.42     3.45     −0.552    +0.176
r110_180_l1p5_a3_s6x3            3         9.03     8.10     6.59     3.45     −0.552    +0.176
r110_180_l1p5_a3_s8x4            3         9.20                       3.45
r110_180_l1p5_a3_s6x3_f1         3         9.83     8.59     7.30     3.32     −0.355    +0.182
r110_180_l1p5_a2p25_s6x3         2.25      10.32                      2.53
r115_175_l1p5_a3_s6x3            3         9.67                       3.35
r100_190_l1p25_a2p5_s6x3_f1      2.5       8.91     7.37     6.22     4.28     −0.385    −0.170
r110_180_l1p25_a2p5_s6x3_f1      2.5       8.62     6.99     5.93     4.11     −0.368    −0.154
r115_175_l1p25_a2p5_s6x3_f1      2.5       8.52     7.54     5.91     4.00     −0.311    +0.211
r110_180_l1_a2_s6x3_f1           2         6.95     5.79     5.14     5.38     −0.516    +0.220
r120_170_l1_a3_s2x1              3         7.61                       7.56
===============================  ========  =======  =======  =======  =======  ========  ========

A name gives the range (r110_180 is 1.10 V to 1.80 V), L_c (l1p25 is 1.25 µm), the area of the
smaller device, S1's width per device and finger count (s6x3 is 6 µm in three fingers), and
``_f1`` a smaller device of one finger, where the others split it into fingers of at most 1.5 µm.
``table.csv`` holds all 36 candidates. The plot ``doc/study_speed.png`` draws the step time at
ss 85 °C against the 6-bit current.

.. image:: study_speed.png

Four effects set the trade:

* S1 helps up to 4 µm. From 2 µm to 4 µm the step falls by 0.8 ns to 2.2 ns, and from 4 µm to
  8 µm it stays within 0.2 ns, because the wider gate adds its own junction to vin.
* The one-code steps take 3 ns to 6 ns, so most of the full-scale time is vin settling through
  100 Ω into 5 pF to 7 pF of gates, followed by the last comparator slewing from the rail to its
  threshold. The second part falls with L_c: at 3 µm², 1.10 V to 1.80 V and S1 of 2 µm the step takes
  9.9 ns at 1.5 µm and 9.0 ns at 1.25 µm, and at 1 µm every candidate steps in 7 ns to 8.4 ns.
* The finger width of the smaller device moves the corner bows. At 1.10 V to 1.80 V, 1.5 µm and
  3 µm², two fingers of 1 µm give −0.552 LSB of INL at ff −40 °C and one finger of 2 µm gives
  −0.355 LSB, but the narrow fingers are 0.8 ns faster.
* A shorter comparator draws more current at a fixed area, but every candidate stays far below
  12 mA, so the current does not bind.

Chosen point
------------

The rule takes ``r100_190_l1p25_a2p5_s6x3_f1``: 1.00 V to 1.90 V, L_c 1.25 µm, a smaller device of
2 µm in one finger (2.5 µm²), and S1 of 6 µm per device in three fingers of 2 µm. It steps in
8.91 ns at ss 85 °C before extraction, draws 4.28 mA at ff −40 °C and keeps INL within −0.385 LSB
and DNL within −0.170 LSB at the five corners. It misses the 7 ns aim by 1.91 ns, so 1.09 ns is
left for the wiring of the layout instead of 3 ns. Its two kept rivals at 1.25 µm are 0.3 ns to
0.4 ns faster but have an LSB of 10.9 mV and 9.4 mV against 14.1 mV, and at 10.9 mV the mismatch study
finds only 27 of 40 samples free of missing codes even at 3 µm² (the bank's sign-off finds 39 of 40 free at the chosen point). The only candidate
that meets the aim (L_c 1 µm, 6.95 ns) misses the binding INL limit at ff −40 °C.

Tried without reaching 7 ns together with 0.40 LSB: S1 from 2 µm to 8 µm, smaller devices from
2 µm² to 4.5 µm², one and two fingers, four ranges, L_c of 1 µm, 1.25 µm and 1.5 µm, and five
boosters and a larger booster (booster study). The point is committed in ``data/design_point.toml``
with the fit at 1.25 µm in ``data/hv_fit.toml`` (``bench/fit/fit_hv.py --length 1.25``) and the
sizing in ``data/tiq_sizing.csv``, whose rows equal the candidate's own table.

Its step, wake-up and DC rows at the five corners are in the datasheet's pre-extraction table
(``make presim``), and its crossings are listed in ``signoff/pending``.
