The comparator bank
===================

``tiq_bank`` is the comparator bank of a threshold-inverter-quantisation (TIQ) flash converter
with power and resolution control, after *A Power and Resolution Adaptive Flash
Analog-to-Digital Converter*, sections 2 and 3. It holds 63 slices and ends at the
thermometer outputs. The sizing of all 63 comparators, the slices, the resolution decoder and
the whole bank, as schematic and as layout, are built today with the bank's testbenches; the
figures are in *tiq_bank datasheet*. The parts below that are not built yet stand on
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

The decoder ``tiq_decoder`` is built of static CMOS gates: an inverter, an OAI21, a NAND2 and a
NAND3 give the complement of each group's enable, and two drivers per group follow, one for the
true line and one, driven by the true line, for the complement. Each column of a row holds one
nmos and one pmos on a shared gate strip, and the nets are joined by Metal2 tracks over the
Metal1 strips, so the netlist comes from the same calls that draw the devices. The gates are
placed in three rows, so that the decoder is no wider than the column's ring above it: group D
at the bottom, then B, then A beside C on top. Alternate rows are mirrored to share a rail, and
the top row ends on vss against the ring. en, r1 and r0 run on Metal3 lines over all three rows
at the left edge, and a Metal1 strap at the right end joins the two vdd rails. The cell is
33.61 um by 24 um (806.64 um2). In the bank's
schematic every slice takes the lines of its group, and its ports follow the decoder's by name.

A wrong decoder passes every linearity, speed and current row, because those rows run in
6-bit mode or read only the 6-bit and 4-bit currents, and LVS compares the layout with the
same wrong netlist. The bank therefore carries a gating mode check of its own: for each r1 r0
setting with en high, vin is swept in 5 mV steps on one grid, and every active output t_k must
cross within one LSB of its own 6-bit crossing of the same run (row ``modes_active``) while every
parked output stays below 0.1 VDD (row ``modes_parked``). An output swings within a few
microvolts, so the row takes the largest distance that the two grid intervals of a crossing
allow, about 0.35 LSB on a sound bank, and a shift just past one LSB always fails. The
decoder's own truth table is checked on its schematic for all eight input settings
(``bench/prim/test_decoder.py``).

Layout
------

The laid-out bank is ``tiq_column_ring`` with the decoder abutting its bottom edge. The bank is
34.19 um by 529.24 um, 18 095 um2 against the 20 000 um2 target, of which the ring with its
column takes 17 274 um2 and the decoder 807 um2. ``ketiq gen`` writes its GDS, LEF and CDL
(``tiq_bank.gds``, ``.lef``, ``.cdl``) from ``src/tiq/floorplan.rs``, while ``tiq_bank.spice``
stays the schematic, against which the layout is compared.

The group lines leave the column on Metal4 through the ring's bottom side and run down over the
decoder to their outputs, where a Metal3 joint with one Via3 meets each line and a Via1 and Via2
land on the output's Metal1 strip. vin enters on a 4 um Metal4 feed from the left edge at the
middle of the column, so the farthest slice lies half a column away on the 4.2 um line. Both
supplies run on TopMetal1 straps over the whole bank, vdd over x 0 to 15.73 um and vss over x
17.37 um to 34.19 um, each labelled at both ends. Every rail of the column is lifted to its strap
by via stacks along its free length under that strap and by a Metal5 bar, which also lands on the
column's Metal4 strap; the decoder's rails are lifted by stacks of their own. A vss stack would
begin 0.22 um from the column's vss strap, so its Metal4 is drawn on to the strap: Mn.e (0.24 um
beside a line wider than 0.39 um over more than 1 um) holds between shapes of one net too, and the
generator refuses a stack that breaks it beside any shape.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - vin
     - Metal4
     - left edge, 4 um high, centred on the column's middle (y 276.67 um)
   * - en, r1, r0
     - Metal3
     - 0.3 um lines at x 0.3, 0.84 and 1.38 um over the decoder, from the bottom edge to y 24 um
   * - t1 ... t63
     - Metal2
     - right edge, 0.5 um long, t_k centred at y 28.67 + 8 (k - 1) um
   * - vdd, vss
     - TopMetal1
     - the straps' first and last 2 um at the bottom and top edges; vss also on the ring's Metal1

The resistances below were worked by hand from the drawn widths with the kit's typical extraction
values (Metal4 88 mohm/sq, TopMetal1 18 mohm/sq, Via1 to Via4 9 ohm and TopVia1 2.2 ohm a cut) and
read from the bank's extraction with ``bench/post/rails.py`` (run ``rails`` of *Design review*),
which gives the resistance from each net's port to every device terminal on it.

.. list-table::
   :header-rows: 1

   * - Path
     - By hand
     - On the extraction
   * - vdd and vss TopMetal1 strap, fed at both ends, to the middle rail
     - 0.151 ohm and 0.141 ohm (0.176 and 0.164 at the highest values)
     - 0.0188 ohm per 16 um of strap against 0.0183 by hand; signoff's extraction feeds the
       strap at its bottom pin only
   * - lift of an inner vdd rail, from its strap to the Metal1 rail
     - 1.1 ohm (34 cuts of each via and 34 TopVia1); 6.4 ohm on the first floorplan
     - 4.500 ohm for Via1 to Via3 and 1.868 ohm for the rest on the first floorplan, as by hand
   * - vdd from the pin to the farthest device terminal
     - \-
     - 13.9 ohm (slice 63), 25.9 ohm on the first floorplan; each device's own contacts
       (17 ohm a contact) take most of it
   * - vss from the pin to the farthest device terminal
     - \-
     - 19.1 ohm (slice 22); a single 17 ohm contact of a 0.5 um nmos takes most of it
   * - vin feed and line, from the pin to the stub of the top slice
     - 5.3 ohm (0.14 ohm of feed and 5.15 ohm of 4.2 um line)
     - \-
   * - vin from the pin to the farthest S1 terminal
     - 10.6 ohm, of which 5.3 ohm is the slice's own stub
     - 11.8 ohm (slice 63); 4.9 ohm to slice 32

The straps meet the 0.2 ohm of the specification, and the vin bus its 10 ohm, but the figures read
to a device on the extraction hold each rail's own lift and each slice's own stub and contacts,
and stay open on ``signoff/pending`` (``ketiq:bank:layout:resistance``).

Testbenches
-----------

The bank's benches are plain ngspice decks in ``bench/tiq_bank``, which ``signoff run
signoff/tiq_bank.toml`` runs at the five corners with ngspice's KLU solver; the post scripts in
``bench/post`` compute the linearity (``linearity.py``), the mode check (``modes.py``) and the
settling times (``settle.py``). A threshold is read only where an output t_k rises through
VDD/2, never at an inner node, so an output of the wrong polarity counts as a missing code.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - transfer
     - 6-bit mode, a 5 mV sweep from 0.6 V to 2.4 V that finds each output's 5 mV bracket, then
       one sweep over a list of points that steps 0.5 mV through every bracket, in rising vin,
       and only through the brackets (1054 points at tt instead of 2337)
     - vt1 ... vt63, then DNL and INL extremes with their k, LSB, missing codes and the bound
       ``vt_bound_mv`` (0.25 mV, half the fine step)
   * - supply
     - vin swept from V_lo to V_hi in 10 mV steps in 6-bit and 4-bit mode, the two end points
       counted at half weight so that the mean is that of a uniform sweep
     - i6_ma, i4_ma, i4_ratio_pct, i6_peak_ma
   * - parked
     - en low, vin at 0 V, mid-range and VDD, each with a sweep of r0 inside r1 over both levels
     - i_parked_ua (the vdd pin), with the vin and r1 r0 of the worst case
   * - modes
     - 6-bit mode from V_lo - 0.1 V to V_hi + 0.1 V in 5 mV steps (0.3 V wider on each side when
       an end threshold lies within two steps of the window's end), then each lower mode on the
       same grid over its own active thresholds
     - vt_error_lsb, the largest distance that the grid allows between an active output's crossing
       and its 6-bit crossing, and parked_max_v
   * - step
     - a 5 mV sweep that brackets every output, two list sweeps that narrow the brackets of
       k = 1 to 3, 31 to 33 and 61 to 63 tenfold each to 50 uV, then one 187 ns transient of
       eight steps, each timed in a window of 20 ns, with levels exactly half an LSB from their
       transition
     - vt and its bound (25 uV) of the nine outputs, coarse readings of all 63, then
       t_<case>_ns of each step and t_valid_ns, the worst
   * - wake
     - the same threshold reading, then one 282 ns transient of six wake-ups (en rising in 6-bit
       mode after 5 ns parked, and r1 r0 going from 3-bit to 6-bit mode with en high after 10 ns
       in 3-bit mode, with vin at the centre of code 2, 32 and 62), each timed in a window of
       40 ns
     - as for step, with t_<case>_ns of each wake-up

A thermometer output swings within about 7 uV of vin, so a sweep reads each crossing only to
half its step, however the points are interpolated. The short form therefore prints its bound,
and the datasheet's figures come from the long form, ``bench/tiq_bank/transfer_long.sp``, which
bisects every bracket on t_k alone in 13 levels to below 1 uV (``make transfer-long``, or
``-D transfer=transfer_long``). The CI test ``test_short_form_against_bisection`` compares the two
at k = 1, 32 and 63 at tt on the schematic: the short form was off by -0.155 mV, -0.078 mV and
-0.123 mV against its bound of 0.25 mV. Over all 63 thresholds at tt the short form was off by up
to 0.234 mV (rms 0.144 mV), as the uniform 0.5 mV sweep before it (0.233 mV, rms 0.148 mV), and
both named every one of the four extremes at another code than the long form.

The step and wake benches place every level from thresholds read on the outputs within 25 uV,
so a grid step no longer moves the overdrive. The 2 mV pre-pass that they replace read the
thresholds up to 0.93 mV off (vt31 at tt), and with exact levels t_valid reads 0.28 ns to 0.34 ns
shorter at tt and ss 85 C. settle.py
refuses a case whose outputs are not settled for the state before its control edge, so the short
parked intervals cannot make a wake-up look faster. That check found the first schedule too
short: parking the groups B to D pulls vin about 90 mV down through the 100 ohm source, and on the
extracted-slice bank at ss 85 C t32 had not recovered 5 ns later, so each wake-up by r1 r0 now
follows 10 ns in 3-bit mode. In the table below, the first two wake runs on the extracted-slice
bank used the 5 ns interval and the third the 10 ns one. A 20 ps maximum time step reads every case
2.8 ps to 19 ps faster than the bench's 100 ps (t_step 8.5759 ns against 8.5787 ns at ss 85 C).

Extracted-slice bank and budgets
--------------------------------

Until the bank is laid out, the extracted-slice bank of ``make xslices`` stands in for it in
budgets and estimates: each of the 63 slices and the decoder is extracted alone by ``signoff
extract`` with wire resistance and capacitance, and the schematic's top cell joins them. It
holds 1254 devices (Magic writes every finger as a device) and 15 172 resistors and capacitors,
and no wiring between the slices, so its times and figures are lower bounds for the laid-out
bank.

One run of each bench at tt on one core with KLU (user CPU seconds of ``signoff sim ... --corner
tt -j 1``, runs ``budget-old`` and ``budget`` of *Design review*) costs:

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic, before
     - Schematic, now
     - Extracted-slice bank, before
     - Extracted-slice bank, now
     - Budget on the extracted-slice bank
   * - transfer
     - 30.6 s
     - 21.3 s
     - 73.4 s
     - 49.3 s
     - 30 s, missed
   * - supply
     - 17.0 s
     - 8.5 s
     - 39.0 s
     - 16.7 s
     - 30 s
   * - parked
     - 3.1 s
     - 4.0 s
     - 6.3 s
     - 10.0 s
     - 10 s, missed by 0.04 s
   * - modes
     - 21.3 s
     - 16.9 s
     - 55.8 s
     - 42.9 s
     - 50 s
   * - step
     - 49.8 s
     - 42.0 s
     - 111.2 s
     - 95.6 s and 99.2 s
     - 90 s, missed
   * - wake
     - 51.1 s
     - 48.8 s
     - 123.6 s
     - 120.3 s, 116.8 s and 116.4 s
     - 120 s, missed in one run of three

KLU reads the same figures as the default solver and is 2.5 times faster on the extracted-slice
bank (transfer 184.0 s against 73.4 s, step 272.6 s against 111.2 s, with the old decks), while
on the schematic it gains nothing. The transfer's short form spends about 15 s of its 49 s in
the coarse sweep and 30 s in the list sweep, whose every point lies beside a switching output.
Every decoder-driven analysis also restarts once with gmin stepping on an internal gate node of
the decoder's driver pmos (about 0.8 s each).

One ``signoff run signoff/tiq_bank.toml`` runs every bench at five corners, the transfer for 40
mismatch samples and the pmos_widened fault at five corners. With the figures above it costs
about 28 CPU-min of ngspice on the schematic (14 min on two cores, and 13.5 min measured in the
clean-clone CI of commit 2ec78ec, run ``ci-bench``) and about 65 CPU-min on the
extracted-slice bank (32 min on two cores), half of it the mismatch samples. With the layout
checks (up to 8 min) the laid-out bank's run would take at least 40 min against its budget of
35 min, and CI about 54 min of its 60 once the column cells and the kit's LVS (5 min) and the
other stages (about 9 min) are added, before the wiring between the slices adds its share. The misses stand on
``signoff/pending`` with their figures.

The wiring between the slices was then measured on the extracted-column bank of ``make
xcolumn``, in which ``tiq_column`` is extracted whole (22 839 resistors and capacitors). One
transfer run costs 244.4 CPU-s and one step run 386.8 CPU-s at tt on one core with KLU (run
``budget-column`` of *Design review*), 11.5 and 9.2 times the schematic and 5.0 and 4.0 times the
extracted-slice bank. The long lines, rails and straps join every slice in one matrix, so KLU's
fill-in grows four times and its factor time nine times, and the coupling capacitors account for
about half of it (finding C3). At this cost the bank's benches do not fit the sign-off's 35 min,
and they must be cut, or the bank's netlist made cheaper, before the bank's sign-off can run in CI.

The laid-out bank's own extraction holds 16 174 resistors on the first floorplan. One transfer
run on it costs 269 CPU-s at tt on one core with KLU (run ``budget-bank``), 12.6 times the
schematic, and 161 CPU-s of that remain without the extraction's capacitors, which a DC sweep does
not need (run ``profile-bank``). A whole run of the benches at the five corners took 180 s to
243 s for each transfer, 347 s to 442 s for each step and 423 s to 535 s for each wake-up (run
``postsim-first``), so one sign-off run of ``signoff/tiq_bank.toml`` on the layout, with its 40
mismatch samples and the pmos_widened fault, would cost about 280 CPU-min, about 140 min on two
cores against the 35 min of its budget and the 60 min of CI. ``signoff/tiq_bank.toml`` therefore
holds every row to the schematic, and ``signoff/primitives.toml`` signs off the bank's layout
(drc, lvs, pex and lef) with the four layout faults planted in its GDS; ``make postsim`` runs the
benches on the laid-out bank outside CI for the datasheet. ``ketiq:bank:layout`` and the budget
rows stand on ``signoff/pending`` until the bank's runs fit.

On the column alone each supply is fed at the middle of its 1 um Metal4 strap, about 22 ohm from
either end, and the bank's own current (2.1 mA at tt with vin at 1.11 V) holds t7 and t8 at 17 mV to
19 mV when low and at 3.281 V when high. t7 then switches near
1.110 V against its 1.0984 V target, and the threshold moves with the state of the other slices,
so the short form found two outputs outside their coarse brackets (finding C4). The bank's
TopMetal straps, fed from both ends, must hold the drop near 2 mV, and the figures of the
extracted-column bank are not those of the bank.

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
