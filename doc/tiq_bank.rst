The comparator bank
===================

``tiq_bank`` is the comparator bank of a threshold-inverter-quantisation (TIQ) flash converter
with power and resolution control, after *A Power and Resolution Adaptive Flash
Analog-to-Digital Converter*, sections 2 and 3. It holds 63 slices and ends at the
thermometer outputs. The sizing of all 63 comparators, the slices 1, 32 and 63 as layout, the
resolution decoder and the bank's schematic with its DC testbenches are built today; the figures
are in *tiq_bank datasheet*. The parts below that are not built yet stand on
``signoff/pending``, and this page states the rules they are built to.

Slice
-----

Each slice switches its comparator gate ``g`` to vin through S1, a transmission gate, or to
vss through S2, a single nmos. The comparator inverter sets the slice's threshold by its
widths alone, at the common length L_c of the design point, and identical boosters follow it, so
``t`` rises when vin rises past the threshold. A parked slice has ``g`` at vss, the comparator
output at vdd and ``t`` low. S2's drain is its own diffusion, joined to ``g`` only by metal.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - input
     - analog input
   * - sel, selb
     - input
     - group line and its complement; sel high closes S1 and opens S2
   * - t
     - output
     - thermometer output, high when vin is above the slice's threshold
   * - vdd, vss
     - supply
     - 3.3 V and ground

The slice is a row of abutting cells 8 um high: the selector ``tiq_selector``, the comparator
``tiq_comp<k>`` and the boosters ``tiq_booster``. Each row cell carries its own substrate tie under
vss and its own well tie under vdd, so every device lies within 4 um of a tie of its own
well (``cargo test --test latchup`` prints 2.65 um for the slice).

Sizing
------

``ketiq size`` sizes the 63 comparators from the design point in ``data/design_point.toml``
and the square-law fit in ``data/hv_fit.toml``, which must be taken at the comparator length
L_c. The targets are VT_k = V_lo + k (V_hi - V_lo)/64, and VT_k is read where t_k crosses VDD/2
on the whole slice (selector, comparator and boosters) at tt 27 C, in a 5 mV sweep that finds
the crossing and a 10 uV sweep around it. The result is ``data/tiq_sizing.csv``, one row per
slice with both devices' widths and fingers, the threshold, its residual against the target and
the local step of one legal width.

Each row cell holds fingers of at most 2.08 um, so wider devices are split, and the split
matters: a change of the nmos finger width steps the threshold by up to 11.3 mV at tt and by a
different amount at each corner (finding A1 of the design review), because the hv nmos threshold
falls as its finger narrows. The finger counts are therefore fixed by a rule before the search:

* Every comparator nmos has the smaller device's finger width (small_w / small_fingers of the
  design point), in every slice, and takes as many fingers as keep the pmos at or above the area
  floor small_w at the corrected estimate. The search can end a little below the floor (1 % in a
  table sized at L_c = 1 um), and the committed table's narrowest pmos is 1.98 um against its
  2 um floor. Neighbouring slices keep one nmos finger
  width, and a slice whose nmos fingers differ is refused.
* The pmos is the device that the search refines. It takes fingers of at most finger_max
  (1.85 um) at the estimate, which leaves room below 2.08 um for the estimate's error.
* One reading of the chain at the square-law estimate corrects the estimate before the counts
  are fixed, because the 10 um fit misjudges the pmos by up to 13 % across the range.

The pmos threshold hardly moves with finger width, but its transconductance per square does
(about 1.5 % from 1.95 um to 1.45 um fingers), so a change of the pmos finger count still steps
the DNL at the cold and hot corners by up to about 0.1 LSB (finding V2). These steps are part of
the corner figures of the range study and of the transfer bench.

The search runs on legal widths only, the pmos finger width on the 5 nm grid. It takes the
estimate, then secant steps, probes the neighbour when a secant rounds onto an end of the bracket
and bisects when a step leaves it. It stops when two adjacent legal widths bracket the target and
keeps the nearer one, so the residual is at most half the local step (about 0.4 mV). Where even
the widest legal width switches below the target, the pmos count rises once and the search
starts again. A slice that finds no bracket within 8 steps fails, naming the slice. Each step is
one ngspice process with one thread in its own folder under ``build/size``, and ``--jobs``
sizes that many slices at a time.

The column is as wide as its widest slice, which sets the bank's area.

Resolution decoder
------------------

Two control bits pick the resolution (3 + 2 r1 + r0 bits), and en parks every slice when it
is low. The decoder drives a true and a complement line for each group.

.. list-table::
   :header-rows: 1

   * - Group
     - Slices
     - Count
     - Enabled when
   * - A
     - k mod 8 = 0
     - 7
     - en
   * - B
     - k mod 8 = 4
     - 8
     - en and (r1 or r0)
   * - C
     - k mod 4 = 2
     - 16
     - en and r1
   * - D
     - k odd
     - 32
     - en and r1 and r0

The decoder ``tiq_decoder`` is one row cell of static CMOS gates: an inverter, an OAI21, a NAND2
and a NAND3 give the complement of each group's enable, and two drivers per group follow, one for
the true line and one, driven by the true line, for the complement. Each column of the cell holds
one nmos and one pmos on a shared gate strip, and the nets are joined by Metal2 tracks over the
Metal1 strips, so the netlist comes from the same calls that draw the devices. In the bank's
schematic every slice takes the lines of its group, and its ports follow the decoder's by name.

A wrong decoder passes every linearity, speed and current row, because those rows run in
6-bit mode or read only the 6-bit and 4-bit currents, and LVS compares the layout with the
same wrong netlist. The bank therefore carries a gating mode check of its own: for each r1 r0
setting with en high, vin is swept from 0.6 V to 2.4 V in 5 mV steps, and every active output
t_k must cross within one LSB of its own 6-bit threshold VT_k of the same run (row
``modes_active``) while every parked output stays below 0.1 VDD (row ``modes_parked``). The
decoder's own truth table is checked on its schematic for all eight input settings
(``bench/prim/test_decoder.py``).

Testbenches
-----------

The bank's benches are plain ngspice decks in ``bench/tiq_bank``, which ``signoff run
signoff/tiq_bank.toml`` runs at the five corners; the post scripts in ``bench/post`` compute the
linearity (``linearity.py``) and the mode check (``modes.py``). A threshold is read only where an
output rises through VDD/2, so an output of the wrong polarity counts as a missing code.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
     - One run at tt on one core
   * - transfer
     - 6-bit mode, coarse sweep 0.6 V to 2.4 V in 5 mV, then 0.5 mV from VT_1 - 4 LSB to
       VT_63 + 4 LSB of the same run
     - vt1 ... vt63, then DNL and INL extremes, LSB and missing codes
     - 38.4 s
   * - supply
     - vin swept from V_lo to V_hi in 2 mV steps in 6-bit and 4-bit mode
     - i6_ma, i4_ma, i4_ratio_pct, i6_peak_ma
     - 23.1 s
   * - parked
     - en low, vin at 0 V, mid-range and VDD with each r1 r0 setting
     - i_parked_ua
     - 2.5 s
   * - modes
     - each r1 r0 setting with en high, 0.6 V to 2.4 V in 5 mV steps
     - vt_error_lsb, parked_max_v
     - 29.7 s
   * - step
     - pre-pass 0.6 V to 2.4 V in 2 mV, then one 382 ns transient (100 ps step) of eight steps
       from an ideal source through 100 ohm, 20 fF on every output: full scale up and down, and
       one code up and down at k = 2, 32 and 62, each held 40 ns
     - vt1 ... vt63, then t_<case>_ns of each step and t_valid_ns, the worst
     - 55.8 s
   * - wake
     - pre-pass as for step, then one 385 ns transient: en rising in 6-bit mode, and r1 r0 going
       from 3-bit to 6-bit mode with en high, each with vin at the centre of code 2, 32 and 62
     - vt1 ... vt63, then t_<case>_ns of each wake-up and t_valid_ns, the worst
     - 64.3 s

The times are run ``bench-time-2`` of *Design review*, taken with other runs on the machine: one
corner of the six benches costs 214 CPU-s, against about 3.8 CPU-min that the plan allows. One
``signoff run signoff/tiq_bank.toml`` on the schematic runs the six benches at five corners
(17.8 CPU-min), the transfer bench for 40 mismatch samples at tt (25.6 CPU-min) and the
pmos_widened fault at five corners (3.2 CPU-min), about 47 CPU-min of ngspice, and took
16.7 min with three jobs (run ``bank-signoff-2``). On the extracted bank the plan expects about
1.4 times the schematic's run time, about 65 CPU-min or 33 min on two cores, so CI with the
layout checks (at most 10 min) and its other stages (about 6 min) comes to about 49 min of the
60 min allowed.

Corners beyond the five
-----------------------

The binding rows hold at tt, ss and ff. Equal changes of the nmos and pmos strength keep the
thresholds nearly evenly spaced, but a change of their ratio bows them, and the bow shows only
in the transfer figures. Temperature moves the ratio as much as the skew models do, so the worst
cases combine skew with temperature and supply (*Skew corners and threshold bending*, section
Results). Before the corners count as closed, the transfer bench therefore runs at every process
of ss, ff, sf and fs at -40 C and 85 C with VDD at 3.0 V, 3.3 V and 3.6 V, and at sf and fs at
27 C, and the step and wake benches run at ss, sf and fs at -40 C and 85 C with VDD at 3.0 V, all
judged against the binding limits. On the schematic of the committed design point, four of the 26
transfer crossings miss by INL, each away from 3.3 V (*Range and comparator length*, section
Crossings). The bank's own transfer bench gives the same four misses on its schematic (``make
crossings``, run ``crossings`` of *Design review*): +0.527 LSB at ss 85 C and +0.597 LSB at
sf 85 C with 3.0 V, -0.689 LSB at ff -40 C and -0.750 LSB at fs -40 C with 3.6 V. Each stands on
``signoff/pending`` under ``ketiq:crossings`` with its figure until it is mended. Step and wake
are not run there yet.
