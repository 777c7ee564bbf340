The comparator bank
===================

``tiq_bank`` is the comparator bank of a threshold-inverter-quantisation (TIQ) flash converter
with power and resolution control, after *A Power and Resolution Adaptive Flash
Analog-to-Digital Converter*, sections 2 and 3. It holds 63 slices and ends at the
thermometer outputs. The sizing of all 63 comparators and the slices 1, 32 and 63 are built
today; the parts below that are not built yet stand on ``signoff/pending``, and this page states
the rules they are built to.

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
  table sized at L_c = 1 um), and the committed table's narrowest pmos is 3.05 um against its
  3 um floor. Neighbouring slices keep one nmos finger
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

A wrong decoder passes every linearity, speed and current row, because those rows run in
6-bit mode or read only the 6-bit and 4-bit currents, and LVS compares the layout with the
same wrong netlist. The bank therefore carries a gating mode check on its extracted netlist:
for each r1 r0 setting with en high, vin is swept over the range, and every active output
t_k must cross within one LSB of its own 6-bit threshold VT_k while every parked output stays
below 0.1 VDD. The check is the row ``modes`` of the bank's configuration
(``tiq_bank:spec:modes`` until it is built).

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
Crossings), and each stands on ``signoff/pending`` under ``ketiq:crossings`` with its figure until
it is mended. Step and wake are not run there yet.
