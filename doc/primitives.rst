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

Mirror
------

A current mirror of whole units in one Activ. You give the flavour, the unit's width, length and
fingers, the ratio as unit counts of the diode and the output, and the dummy gates at each end.
The units are interdigitated on one gate pitch in a symmetric order (``O O D O O`` for 1:4) and
share their source columns, which lie on the rail. A unit with an odd finger count would have to
share a drain column with a unit of the other device, so it is drawn only in pairs of one device,
and both counts must then be even. Each dummy gate is tied to the rail with its source and drain.
The diode's drain strips contact the poly gate bar and rise to the ``in`` bus on Metal1, and the
output drains join on a Metal2 ``out`` bus through Via1, because ``out`` would otherwise cross
``in``. The cell carries its own tie (a p-tap for an nmos, an n-tap in NWell for a pmos) along
its bottom edge.

.. list-table:: Mirror ports
   :header-rows: 1

   * - Port
     - Use
     - Layer and place
   * - in
     - diode drain and every unit gate; the reference current flows into it (nmos) or out of
       it (pmos)
     - Metal1 bus along the top edge
   * - out
     - drains of the output units
     - Metal2 bus below the ``in`` bus
   * - vss (nmos), vdd (pmos)
     - sources, body, dummies and tie
     - Metal1 along the bottom edge, over the tie

.. list-table:: Mirror parameters
   :header-rows: 1

   * - Parameter
     - Values
     - Refused as
   * - flavour
     - sg13_hv_nmos or sg13_hv_pmos
     - kit devices
   * - unit w, l
     - as for Mos
     - Act.a, Cnt.a and Cnt.c, Gat.a3 or Gat.a4, grid, library range
   * - unit fingers
     - at least one; odd only when both unit counts are even
     - shared drain
   * - diode units, output units
     - whole counts of at least one, in a symmetric order, at most 200 gates in all
     - whole ratio, symmetric order, library range
   * - dummies
     - gates at each end, 1 to 4
     - dummy gates

The kit's KLayout LVS deck purges a device whose four terminals share one net from the layout's
netlist only, so ``CELL.cdl`` leaves the tied-off dummies out, while ``CELL.spice`` keeps them for
the benches and for signoff's lvs, where netgen drops shorted dummies on both sides.

``mirror_n1x4`` is a 1:4 hv nmos mirror of 4 um by 4 um units in two fingers, and ``mirror_p1x4``
the same of 8 um by 4 um pmos units, so that its gate drive at 10 uA stays near the nmos one
(VSG 1.26 V against VGS 1.06 V at tt). The 4 um length holds the output resistance: at 2 um the
error with the output 1 V off its diode was 3.5 % (scratch sweep of unit sizes in
``build/mirror_scratch``, not kept).

GuardRing
---------

A closed ring of tie Activ around a clear inner box, with contacts in rows along every side and
Metal1 over the whole Activ. A p-tap ring is p+ Activ under pSD in the substrate, tied to vss. An
n-tap ring is Activ in an NWell band tagged with its net, tied to vdd, with no implant because no
primitive draws nSD. You give the kind, the inner box and the width of the Activ. The ring has no
parameter for an opening, so it is always closed, and a gap can only be planted in a built GDS
(the ``ring_spacing_cut`` and ``ring_removed`` faults).

``GuardRing::around`` returns the smallest ring that keeps every rule to anything lying up to the
edge of a box. ``draw`` checks the ring against the shapes that the cell already holds, children
included, refuses the first spacing below its rule with the rule's name, and returns the four
sides, from which you draw straps to the ring. The cargo test
``prim::guard_ring::tests::ring_refuses_activ_gap_below_act_b`` shows the refusal of a 0.10 um
gap to an enclosed Activ (Act.b, 0.21 um).

.. list-table:: Guard ring rules
   :header-rows: 1

   * - Parameter or space
     - Rule
     - Value
   * - width, least
     - Cnt.a, Cnt.c
     - 0.30 um
   * - width, most
     - library range
     - 10 um
   * - contact rows across a side
     - Cnt.b1
     - at most 4
   * - inner box, shortest side
     - Cnt.a, Cnt.b1
     - 0.43 um
   * - inner box area, p-tap
     - pSD.l
     - at least 0.25 um2
   * - inner box, n-tap
     - NW.b
     - at least 1.10 um
   * - pSD beyond the Activ, p-tap
     - pSD.c1
     - 0.03 um
   * - NWell beyond the Activ, n-tap
     - NW.e
     - 0.24 um
   * - any Activ
     - Act.b
     - 0.21 um
   * - NWell, p-tap
     - NW.f
     - 0.24 um
   * - pSD to the ring's pSD, p-tap
     - pSD.b
     - 0.31 um
   * - nmos gate to the ring's pSD, p-tap
     - pSD.j, pSD.j1
     - 0.30 um, 0.40 um
   * - n+ Activ to the band, n-tap
     - NW.d, NW.d1
     - 0.31 um, 0.62 um
   * - p+ Activ to the band, n-tap
     - NW.f, NW.f1
     - 0.24 um, 0.62 um
   * - NWell of another net to the band, n-tap
     - NW.b1
     - 1.80 um
   * - ThickGateOx, GatPoly, Cont on GatPoly
     - TGO.b, Gat.d, Cnt.e
     - 0.27 um, 0.07 um, 0.14 um
   * - Metal1 of another net
     - M1.b, M1.e beside a wide line
     - 0.18 um, 0.22 um
   * - clearance of ``around``
     - pSD.b and pSD.c1 (p-tap), NW.b1 and NW.e (n-tap)
     - 0.34 um, 2.04 um

``ring_p_demo`` is a 0.5 um p-tap ring around ``hvn_w2_l1_f1``, whose body tie a Metal1 strap joins
to the ring's bottom side (ports ``d g s vss``). An n-tap ring around ``hvp_w3_l1_f1``, and one
around ``ring_p_demo``, were clean in the kit's DRC deck once, outside the catalogue (scratch
configuration, run folder ``build/signoff/ring_ntap``, not kept); they were not run through LVS.

Column
------

A column stacks slices of one height at the row pitch, with every second row mirrored about x so
that neighbours share a rail. One parameter row per slice names the cell and the column net of
each of its ports. The column refuses a slice whose height, bus pins or rails differ from the
first, naming the slice and the pin, in either order. Above the slices it draws:

* a Metal4 line for each shared bus (vin and the eight group lines of the TIQ column), with a
  Via1, Via2 and Metal3 stub from each slice's pin to its line, so the buses cost no width;
* each slice's output on Metal2 to the right edge, 0.5 um past the widest slice;
* a Metal4 strap for each supply, with a via stack to every rail, so each supply is one net in
  the column alone.

At every rail, Metal2 and Metal3 stay clear for 0.835 um either side of the rail's centre over
the selectors (x from 0.3 um to 5.6 um), and Metal4 and Metal5 are free there, for the TopMetal
straps of the bank.

.. list-table:: Column parameters
   :header-rows: 1

   * - Parameter
     - Meaning
     - tiq_column
   * - pitch
     - row height; every slice must be exactly this high, from its origin
     - 8 um
   * - rows
     - per slice: instance name, cell, column net of each port
     - s1 to s63, sel and selb on their group's lines
   * - buses
     - slice ports on shared Metal4 lines, whose pins must match in every slice
     - vin, sel, selb
   * - output
     - slice port run on Metal2 to the right edge
     - t
   * - rails
     - bottom and top rail of an unmirrored slice
     - vss, vdd
   * - lines
     - net, width and extra Metal2 for a second Via2 column, left to right within the narrowest
       slice
     - vin 4.2 um, then a, ab, b, bb, c, cb, d, db at 0.3 um on a 0.54 um pitch
   * - first line
     - left edge of the first line
     - 6.0 um
   * - bus space
     - Metal3 space between stubs of different buses, at least Mn.e
     - 0.5 um
   * - straps
     - net and x range of each Metal4 supply strap
     - vdd 14.76 um to 15.76 um, vss 16.0 um to 17.0 um
   * - margin
     - widest slice to the outputs' ends
     - 0.5 um

``tiq_column`` holds the 63 slices of the sizing table, slice k at y = 8(k - 1) um, with sel and
selb on the lines of its group. ``tiq_column_ring`` places it inside a 0.3 um p-tap ring to vss,
drawn flat in the top cell. The ring keeps the least space its rules need on the left, bottom and
top (0.34 um for pSD.b, 0.24 um for NW.f at the top) and clears the outputs' ends on the right, so
it encloses the column's whole box. 63 Metal1 bridges join it to the vss rails, the outputs cross
it on Metal2, and vss has a second pin on the ring's bottom side.

.. list-table:: Column ports (both cells)
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
   * - vin
     - input
     - Metal4 line, labelled at mid-height, where the bank will feed it
   * - a ab b bb c cb d db
     - input
     - Metal4 group lines, labelled at mid-height
   * - t1 to t63
     - output
     - Metal2 at the right edge, on the slice pitch (y = 8k - 4 um)
   * - vdd, vss
     - supply
     - Metal4 straps; in ``tiq_column_ring`` vss also on the ring

The vin line is 4.2 um wide so that the bus stays under 10 ohm from the middle of the column to
either end. By hand from the kit's process specification (Metal4 88 mohm/sq, at most 103; a via 9
ohm, at most 20), the 250.2 um of line, two Metal3 runs and the 90 Via3, 20 Via2 and 10 Via1 of
the end slice's stack give 6.8 ohm, and 9.5 ohm at the highest values; the cargo test
``vin_bus_stays_under_ten_ohm`` repeats this from the drawn geometry. In one extraction of
``tiq_column`` (a scratch sign-off of the column alone, ``build/signoff/col``, not kept) the vin
port is 4.8 to 6.5 ohm from slice 32's S1 terminals and 9.9 to 11.6 ohm from slice 1's, which
include each slice's own contacts; their difference, 5.15 ohm, is the line, against 5.24 ohm by
hand. Each output's own wiring is at most 16.14 um of 0.2 um Metal2 on the narrowest slices, 1.2
fF by hand from the kit's extraction values (18.18 aF/um2 of area, 34.8 aF/um of edge). In the
extraction of run ``xcolumn`` each t_k carries 0.71 fF to 1.74 fF, the slice's own wiring and
every coupling included, under the bank's 5 fF.

Primitive cells in sign-off
---------------------------

The sign-off runs ``prim-14`` and ``prim-15`` of *Design review* (``make signoff``, two cores)
ended ``SIGNOFF PASS`` with every cell below clean in drc, lvs, pex and lef; in ``prim-15`` the
laid-out bank ``tiq_bank`` is signed off beside them, with the four layout faults caught in its
GDS. The kit's KLayout LVS deck matched each cell in ``cargo test --release --test klvs_primitives
-- --nocapture`` (run ``klvs-15``, two kit runs at a time sharing one core), which printed the
times below, and ``make klvs`` matched the bank in 6.8 s.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Devices
     - Wiring (pex)
     - Kit LVS in cargo test
   * - mirror_n1x4
     - 53.54 um by 4.21 um, 225 um2
     - 5 units and 2 dummies (12 gates)
     - 25.3 fF
     - match, 8.7 s
   * - mirror_p1x4
     - 54.10 um by 6.36 um, 344 um2
     - 5 units and 2 dummies (12 gates)
     - 33.6 fF
     - match, 8.5 s
   * - ring_p_demo
     - 4.29 um by 5.64 um, 24 um2
     - 1
     - 1.2 fF
     - match, 8.0 s
   * - tiq_column
     - 33.19 um by 504 um, 16 728 um2
     - 693 (63 slices of 11)
     - 2413 fF
     - match, 17.7 s
   * - tiq_column_ring
     - 34.19 um by 505.24 um, 17 274 um2
     - 693
     - 2430 fF
     - match, 19.1 s
   * - tiq_decoder
     - 33.61 um by 24 um, 807 um2, three rows
     - 34
     - 109 fF
     - match, 8.5 s
   * - tiq_bank
     - 34.19 um by 529.24 um, 18 095 um2
     - 727
     - 2837 fF
     - match in ``make klvs``, 6.8 s

``tiq_column_ring`` takes 86 % of the bank's 20 000 um2 target, and the laid-out bank 90 %, with
the decoder folded into three rows below the ring.

Characterisation
----------------

The rows below are the library's own, in ``signoff/primitives.toml``. The figures come from
the sign-off run ``signoff run signoff/primitives.toml`` on the layouts extracted for R and C
(report in ``build/signoff/primitives/spec/values.csv``), which ended ``SIGNOFF PASS``; the
mirror rows come from run ``prim-14`` of *Design review*, and the decoder's rows from its three-row
layout (``signoff sim signoff/primitives.toml decoder_edges``, run folder ``build/dec_edges``).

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
     - 0.459
   * - en to the midpoint of the last line, ns (tiq_decoder)
     - at most 2
     - 0.716
     - 0.722
     - 0.900
     - 0.574
     - 0.728
   * - ratio error at 10 uA, output at the diode's voltage, % (mirror_n1x4)
     - -1 to 1
     - -0.0010
     - -0.0011
     - -0.0009
     - -0.0011
     - -0.0009
   * - ratio error at 10 uA, output 1 V above the diode, % (mirror_n1x4)
     - -5 to 5
     - +1.240
     - +1.299
     - +1.075
     - +1.446
     - +1.202
   * - ratio error at 10 uA, output at the diode's voltage, % (mirror_p1x4)
     - -1 to 1
     - -0.0014
     - -0.0016
     - -0.0013
     - -0.0017
     - -0.0013
   * - ratio error at 10 uA, output 1 V below the diode, % (mirror_p1x4)
     - -5 to 5
     - +0.229
     - +0.216
     - +0.223
     - +0.235
     - +0.244

The mirror bench (``bench/prim/mirror.sp``) drives 10 uA into each mirror's ``in`` and holds
its output at the diode's voltage and then 1 V further into saturation, reading the ratio error
Iout / (4 Iin) - 1. Without mismatch the error at equal drain voltages is only the extracted
wiring's. The ratio is a figure that signoff simulates, and it was compared once with a hand
calculation from the unit's own current: ``bench/prim/test_mirror.py`` runs each mirror's
schematic at tt and a lone unit at the diode's voltage, and the output lies within 0.0001 % of four
units' current and the input of one unit's (nmos at 1.0582 V, pmos at 2.0419 V). The same test
fails a 1:2 netlist (0.50 of four units) and a mirror with in and out swapped (0.25).

To run the mirror bench by hand, write in a folder that holds the kit's ``.spiceinit`` the title
line, ``.lib cornerMOShv.lib mos_tt``, ``.include`` of both ``build/views/mirror_*.spice`` and the
deck below its title, then run ``ngspice -b``.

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
