Primitives
==========

Ketiq draws every cell from a typed description. You give a primitive its devices' flavour,
width, length and fingers; the library checks them against the kit's rules and then emits the
SPICE subcircuit, the GDS and the LEF from the same description. Each device is placed by one
call that records its netlist line and draws its shapes, so the netlist and the layout cannot
drift apart. Every device is an IHP SG13G2 thick-oxide device, ``sg13_hv_nmos`` or
``sg13_hv_pmos``, for a 3.3 V supply.

Sizes are integer nanometres on the 5 nm grid. The command line takes them with a unit
(``2.2u``, ``450n``) or as bare nanometres.

Building cells
--------------

``ketiq gen`` writes every cell of the catalogue into ``build/views``; ``make`` does the same.
For each cell you get:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - CELL.spice
     - subcircuits for simulation and sign-off; devices are calls of the kit's models
       (``XM1 d g s b sg13_hv_nmos w=4.5u l=1u ng=3``)
   * - CELL.cdl
     - the same netlist with MOS lines (``M1 ...``), which the kit's KLayout LVS deck reads
   * - CELL.gds
     - the layout, 1 nm database unit, every port labelled on metal in the top cell
   * - CELL.lef
     - the abstract: size, each port's metal as its pin, all other metal as obstruction

``ketiq gen mos --flavour sg13_hv_pmos --w 3u --l 1u --fingers 2`` and ``ketiq gen inverter
--wn 1u --ln 450n --wp 2u --lp 400n --name my_inv`` build one cell of your own sizes. A size
that breaks a rule stops the command before anything is written, with a message that names the
parameter and the rule, for example ``parameter l breaks rule Gat.a3: 0.445 um is below the
0.45 um gate length of sg13_hv_nmos``.

.. list-table:: Rules checked before drawing
   :header-rows: 1

   * - Parameter
     - Rule
     - Limit
   * - l of an nmos, of a pmos
     - Gat.a3, Gat.a4
     - at least 0.45 um, 0.40 um
   * - w
     - Act.a
     - at least 0.15 um
   * - w per finger
     - Cnt.a, Cnt.c
     - at least 0.30 um, so that a contact fits
   * - w, l, w per finger
     - grid
     - multiples of 5 nm
   * - fingers
     - fingers >= 1
     - at least one
   * - flavour
     - kit devices
     - sg13_hv_nmos or sg13_hv_pmos
   * - finger of a row cell
     - row height
     - at most 2.08 um in the 8 um row

Mos
---

A single device with its fingers side by side. The gate fingers are joined by a poly bar on
one side of the Activ, with the gate contact and its Metal1 pad to the left of the Activ.
Drawn as a cell of its own (ports ``d g s b``), the sources are joined below the Activ, the
drains above the gate bar, and the body tie (a substrate tie under pSD for an nmos, a well
tie inside the NWell for a pmos) runs below the source bus. No primitive draws nSD: the kit's
LVS deck drops any gate under it, so an nmos is Activ outside pSD.

Inverter and SwitchPair
-----------------------

Both are row cells 8 um high: the nmos in the lower half, the pmos in the upper half, vss on
Metal1 along the bottom over a substrate tie and vdd along the top over a well tie. NWell,
pSD and ThickGateOx run as bands over the full width, so row cells abut and mirror cleanly.
An inverter (``in out vdd vss``) takes its input on a Metal1 strip at its left edge and drives
its output on the middle track. A switch pair (``in_a in_b common on_a off_a on_b off_b vdd
vss``, with only the controls its switches have) puts side A at the left and side B at the
right, each a transmission gate or a single device, with the common node on the middle track.
A switch may take several fingers. Its common columns then run to the middle track and its input
columns join on Metal1 buses along the rails, so a finger of 2 um adds 0.83 um to the cell's
width, and both halves of a gate keep one finger count because they share their columns. A side's nmos closes when its ``on_`` input is high, its pmos when its ``off_``
input is low.

Characterisation
----------------

The rows below are the library's own, in ``signoff/primitives.toml``. The figures come from
the sign-off run ``signoff run signoff/primitives.toml`` on the layouts extracted for R and C
(report in ``build/signoff/primitives/spec/values.csv``), which ended ``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - Row (cell)
     - Limit
     - tt 27 C
     - ss -40 C
     - ss 85 C
     - ff -40 C
     - ff 85 C
   * - threshold of slice 1 against its target of 1.014063 V, mV (tiq_slice1)
     - -1 to 1, at tt
     - -0.109
     -
     -
     -
     -
   * - threshold of slice 32 against its target of 1.450000 V, mV (tiq_slice32)
     - -1 to 1, at tt
     - +0.426
     -
     -
     -
     -
   * - threshold of slice 63 against its target of 1.885937 V, mV (tiq_slice63)
     - -1 to 1, at tt
     - +0.119
     -
     -
     -
     -
   * - threshold of slice 32, V (tiq_slice32)
     - 1.38 to 1.52
     - 1.4504
     - 1.4469
     - 1.4689
     - 1.4265
     - 1.4542
   * - S1 on-resistance, worst over vin 1.0 V to 1.9 V, ohm (tiq_selector)
     - at most 3000
     - 657
     - 604
     - 972
     - 409
     - 669
   * - booster threshold, V (tiq_booster)
     - 1.40 to 1.50
     - 1.4524
     - 1.4390
     - 1.4769
     - 1.4239
     - 1.4661
   * - booster delay into 20 fF, ns (tiq_booster)
     - at most 0.5
     - 0.199
     - 0.214
     - 0.258
     - 0.156
     - 0.190
   * - saturation current at 3.3 V, uA (hvn_w2_l1_f1)
     - at least 400
     - 613
     - 709
     - 450
     - 900
     - 561
   * - slowest group line edge, 10 % to 90 %, ns (tiq_decoder)
     - at most 2
     - 0.444
     - 0.442
     - 0.567
     - 0.348
     - 0.460
   * - en to the midpoint of the last line, ns (tiq_decoder)
     - at most 2
     - 0.717
     - 0.723
     - 0.901
     - 0.575
     - 0.729

The decoder's bench (``bench/prim/decoder_edges.sp``) loads each group line of
``tiq_decoder`` with the selectors of its group, 7 on A, 8 on B, 16 on C and 32 on D, and steps
en with 100 ps edges while r1 and r0 are high, so every line switches in both directions.

The slices are built from the design point and the sizing table (``data/tiq_sizing.csv``), and
each is held at tt within 1 mV of its target, under 0.1 LSB of the 14.06 mV LSB: half a legal
width step of sizing residual (at most 0.41 mV) with room for what extraction moves. The window
of slice 32 is 5 % either side of 1.45 V, the TIQ offset spread over process and temperature
that the paper reports in section 2. The on-resistance limit keeps S1's time constant with the
comparator's 80 fF gate under 0.25 ns. The committed S1, 6 um per device in three fingers,
reaches 972 ohm at ss 85 C.

The sizer's own reading of each threshold is a figure that signoff does not simulate, so it was
compared with the slice bench at tt. On the schematic (``signoff sim signoff/primitives.toml
slice_vt --schematic --corner tt``, run folder ``build/signoff/primitives.sim.slice_vt``) the
bench read the sizer's values of the range study's point exactly, 0.000 mV apart against the
0.5 mV allowed, and the bench test ``test_sized_thresholds_hold_on_the_schematic`` repeats this
comparison on every run. On the extracted slices of the sign-off run of the committed point
(L_c 1.25 um, S1 in three fingers) the thresholds sit +0.049 mV (slice 1), +0.100 mV (slice 32)
and +0.181 mV (slice 63) above the sizer's readings.
Which part of the extracted wiring moves them was not separated.
