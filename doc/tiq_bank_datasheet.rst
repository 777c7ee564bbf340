tiq_bank datasheet
==================

``tiq_bank`` is the comparator bank of a 6-bit threshold-inverter-quantisation (TIQ) flash
converter for IHP SG13G2 thick-oxide devices at 3.3 V, after *A Power and Resolution Adaptive
Flash Analog-to-Digital Converter*, sections 2 and 3. It holds 63 slices, each a mode selector,
one comparator inverter sized to its own threshold and three identical booster inverters, and a
resolution decoder that enables the slices in four nested groups. The bank ends at the
thermometer outputs ``t1`` to ``t63``: ``t_k`` is high when vin lies above the threshold VT_k of
slice k. The committed design point spans 1.00 V to 1.90 V (an LSB of 14.06 mV in 6-bit mode)
with comparators 1.25 um long, whose smaller device is 2 um wide, and S1 is a transmission gate
of 6 um per device in three fingers. The *Speed of the bank* study chose this point.

The bank is delivered as its schematic, ``views/tiq_bank.spice``, and its layout, whose abstract
is ``views/tiq_bank.lef``; ``ketiq gen`` writes the GDS. The figures below are taken on the
schematic, on the extracted-slice bank and on the laid-out bank's own extraction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - input
     - analog input, nominal range 1.00 V to 1.90 V, driven through at most 100 ohm
   * - en
     - input
     - high to run, low to park every slice
   * - r1, r0
     - input
     - resolution select, 3 + 2 r1 + r0 bits
   * - t1 ... t63
     - output
     - thermometer outputs, t_k high when vin is above VT_k; a parked output reads low
   * - vdd, vss
     - supply
     - 3.3 V and ground

The SPICE port order is ``vin en r1 r0 t1 ... t63 vdd vss``.

Modes
-----

In b-bit mode the active slices are those with k mod 2^(6-b) = 0, which is a uniform b-bit
converter on the same thresholds. An encoder reads only the active outputs of its mode.

.. list-table::
   :header-rows: 1

   * - en
     - r1 r0
     - Bits
     - Active slices
     - Count
     - LSB
   * - 0
     - any
     - none
     - none, every slice parked
     - 0
     - \-
   * - 1
     - 0 0
     - 3
     - k mod 8 = 0 (group A)
     - 7
     - 112.5 mV
   * - 1
     - 0 1
     - 4
     - k mod 4 = 0 (groups A and B)
     - 15
     - 56.25 mV
   * - 1
     - 1 0
     - 5
     - k even (groups A, B and C)
     - 31
     - 28.13 mV
   * - 1
     - 1 1
     - 6
     - every slice
     - 63
     - 14.06 mV

A parked slice has its comparator input at vss, its comparator output at vdd and its output low,
so every node sits at a rail and only leakage flows.

Resolution decoder
------------------

The decoder ``tiq_decoder`` is three rows of static CMOS gates drawn from the library's hv
devices, all 0.45 um long, 33.61 um by 24 um under the column's guard ring. Each group has a gate (an inverter for A, an OAI21 for B, a NAND2 for
C and a NAND3 for D, with 2 um devices), a driver for the true line and a driver for the
complement line, which the true line drives. Each driver is an nmos of three 2 um fingers and a
pmos of six. The cell is 807 um2. Because the complement follows the true line, a waking slice
has S1 closed about 0.15 ns to 0.2 ns before S2 opens, and for that time vin sees S1 and S2 in
series to vss (design review B5).

With every line loaded by the switches of its group (32 slices on D) and en stepped with 100 ps
edges, the extracted decoder gives these figures (``signoff sim signoff/primitives.toml
decoder_edges`` on the committed point, whose S1 of three fingers loads the lines, run folder
``build/dec_edges``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt 27 C
     - ss -40 C
     - ss 85 C
     - ff -40 C
     - ff 85 C
   * - slowest line edge, 10 % to 90 %
     - at most 2 ns
     - 0.44 ns
     - 0.44 ns
     - 0.57 ns
     - 0.35 ns
     - 0.46 ns
   * - en to the midpoint of the last line
     - at most 2 ns
     - 0.72 ns
     - 0.72 ns
     - 0.90 ns
     - 0.57 ns
     - 0.73 ns

Layout
------

The bank is 34.19 um by 529.24 um (18 095 um2): the 63 slices at an 8 um pitch inside a p-tap
guard ring to vss, with the decoder below the ring. vin enters on Metal4 at the left edge, at the
middle of the column; en, r1 and r0 on Metal3 at the decoder's left; t1 to t63 on Metal2 at the
right edge, t_k centred at y = 28.67 + 8 (k - 1) um; vdd and vss on TopMetal1 straps over the whole
bank, vdd over x 0 to 15.73 um and vss over x 17.37 um to 34.19 um, each to be fed at both ends.
Every output carries 0.82 fF to 2.12 fF of its own wiring on the extraction, beside the 20 fF
load of the benches, and each group line 257 fF to 388 fF. *The comparator bank*, section Layout,
gives the floorplan and the resistances of the straps and the vin bus.

Figures before extraction
-------------------------

The tables below hold every row of the specification at the five corners, together with the
figures that gate nothing, first on the bank's schematic and then on the extracted-slice bank,
whose slices and decoder are each extracted alone (rc) and joined by the schematic's top cell,
so it holds no wiring between the slices. They were written by ``make presim``, which runs
``signoff sim signoff/tiq_bank.toml transfer supply parked modes step wake --schematic --samples 0
-D transfer=transfer_long`` into ``build/presim`` and, with ``-D views=build/xslices``, into
``build/presim_xslices`` (run ``presim-2`` of *Design review*). The linearity comes from the
transfer's long form, which reads every threshold on its output within 0.31 uV. The step and
wake levels come from thresholds read within 25 uV. Both benches drive vin through 100 ohm with
100 ps edges and load every output with 20 fF, and a larger source resistance lengthens the step
and the wake-up.

.. include:: tiq_bank_presim.rst

The parked current is that of the vdd pin, and the leakage from vin into the parked selectors is
not in it.

The full-scale step up sets the step time at every corner, with t63 the last output to settle,
and a wake-up with vin at the centre of code 62 sets the wake-up time. At ss 85 C the step takes
8.58 ns on the schematic and 8.51 ns on the extracted-slice bank, so 1.42 ns of the 10 ns limit
remain for the wiring between the slices: the vin bus (at most 10 ohm, about 0.15 ns) and each
output's own wiring (at most 5 fF beside the 20 fF load, a quarter of the 0.5 ns that 20 fF more
costs the last booster). The largest INL
magnitude, -0.381 LSB, lies at ff -40 C at code 38, where the thresholds bow down; ss 85 C bows
the other way (+0.355 LSB at code 32). The extracted slices move every linearity extreme by at
most 0.004 LSB.

.. figure:: tiq_bank_presim_linearity.png

   DNL and INL against code at ff -40 C, the corner of the largest INL, on the schematic before
   extraction (``make presim``, long form).

Figures after extraction
------------------------

The tables below hold the same rows on the laid-out bank, extracted whole by signoff with wire
resistance and capacitance (17 846 resistors and every coupling capacitor), and the shift of
each figure against the schematic read the same way. They were written by ``make postsim``
(run ``postsim-24`` of *Design review*), which runs the six benches at the five corners on the
extraction (``build/postsim``) and on the schematic (``build/postsim_schematic``). Both use the
transfer's short form, which reads each threshold within 0.25 mV, so a shift under 0.5 mV lies
within the reading. These runs are not part of CI, whose sign-off of the bank holds the rows to
the schematic (*The comparator bank*, section Extracted-slice bank and budgets).

.. include:: tiq_bank_postsim.rst

Every row is met after extraction at the five corners. No threshold moves by more than 1.0 mV,
the largest INL grows by at most 0.048 LSB and reaches +0.368 LSB at ss 85 C, and the DNL hardly
changes. The step takes 0.31 ns to 0.52 ns longer, 9.09 ns at ss 85 C against the 10 ns limit,
which is what the vin bus and the outputs' own wiring cost. The wake-up takes 0.8 ns to 1.3 ns
longer, because the group lines carry 257 fF to 388 fF of wiring each. The modes row's bound grows to
0.64 LSB to 0.81 LSB: with fewer slices active the bank draws less current, so the drop on the
rails, and with it each threshold, differs between the modes by up to about half an LSB.

Each corner's linearity is taken after its own endpoint fit. The thresholds move with process and
temperature (the fit's LSB runs from 12.40 mV to 15.65 mV over the five corners), so the gain and
offset must be measured at the temperature and supply of use.

The mismatch row, with the 40 fixed-seed samples of ``signoff run signoff/tiq_bank.toml`` at
tt, found 39 of the 40 samples free of missing codes on the schematic (clean-clone CI of commit
2ec78ec). The DNL and INL tables are taken without device mismatch, and the mismatch samples are
judged for missing codes alone. The transfer at 3.0 V and 3.6 V and at the sf and
fs corners is summarised in *The comparator bank*, section Corners beyond the five: four of the
28 conditions miss by INL, each away from 3.3 V. The 5-, 4- and 3-bit linearity in their own LSB
and the current against vin are not reported yet.
