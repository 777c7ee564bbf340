The comparator bank
===================

``tiq_bank`` is the comparator bank of a threshold-inverter-quantisation (TIQ) flash converter
with power and resolution control, after *A Power and Resolution Adaptive Flash
Analog-to-Digital Converter*, sections 2 and 3. It holds 63 slices and ends at the
thermometer outputs. Only the slice is built today (``tiq_slice``, k = 32); the parts below
that are not built yet stand on ``signoff/pending``, and this page states the rules they are
built to.

Slice
-----

Each slice switches its comparator gate ``g`` to vin through S1, a transmission gate, or to
vss through S2, a single nmos. The comparator inverter sets the slice's threshold by its
widths alone, at the common length L_c of 1 um, and three identical boosters follow it, so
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
``tiq_comp32`` and three ``tiq_booster``. Each row cell carries its own substrate tie under
vss and its own well tie under vdd, so every device lies within 4 um of a tie of its own
well (``cargo test --test latchup`` prints 2.65 um for the slice).

Sizing
------

``ketiq size`` will size the 63 comparators on the whole chain. Each row cell holds fingers of
at most 2.08 um, so wider devices are split, and the split matters: a change of the finger
count moves the threshold by up to 11.3 mV at tt and by a different amount at each corner
(see finding A1 of the design review for the runs). The
sizer therefore chooses each device's finger count by a rule before it searches, holds it
fixed during the search, and keeps one nmos finger width between neighbouring slices, so that
no code straddles a finger-count step. The column is as wide as its widest slice, which sets
the bank's area.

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

The binding rows hold at tt, ss and ff. Equal changes of the nmos and pmos strength, as at
ss and ff, keep the thresholds nearly evenly spaced, but a change of their ratio bows them,
and the bow shows only in the transfer figures. In a bank of lone chains sized at tt
(``doc/study_skew_corners.rst``), sf and fs at 27 C stay within 0.16 LSB of INL, but skew and
temperature together reach -0.489 LSB at fs -40 C and +0.435 LSB at sf 85 C, and a supply of
3.0 V or 3.6 V takes three such corners past 0.5 LSB. Before the corners count as closed, the
transfer, step and wake benches therefore run at sf and fs (27 C, -40 C and 85 C), at ss
-40 C and at ff 85 C with VDD at 3.0 V, judged against the binding limits, and the range
study runs the transfer bench at sf and fs before the sizing is fixed. A case that fails
there is mended and kept as a row, or listed on ``signoff/pending`` (``ketiq:crossings``).
