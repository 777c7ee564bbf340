# Ketiq

Ketiq is a Rust library and command of typed layout primitives for the thick-oxide devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos at 3.3 V). You describe a primitive once, and Ketiq emits its SPICE subcircuit, its GDS and its LEF from that one description, so the three views are drawn from the same numbers. The first release proves the primitives on `tiq_bank`, the 63-inverter comparator bank of a power- and resolution-adaptive TIQ flash ADC for self-powered sensor nodes. Today it builds the MOS device, the inverter, the switch pair, the current mirror, the guard ring and the pitch-matched column, the threshold sizing of the bank's 63 comparators, its slices, the resolution decoder, the column of all 63 slices inside its guard ring, and the whole bank as schematic and layout, with its testbenches.

## Getting started

On a fresh machine, one command installs what the project needs and runs every test:

```sh
bash .ci/run
```

If the Python packages of `requirements.txt` are already installed, you can build and test with make instead:

```sh
make
make test
```

`make` builds `target/release/ketiq` and writes the views of every cell into `build/views`. `make test` builds, then runs `cargo test --release`, the bench and check tests (`python -m pytest -v bench checks`), the floating-gate and guard-ring checks (`make check-gates`, `make check-ring`), the kit's KLayout LVS of the bank (`make klvs`), the read of the bank's LEF in OpenROAD (`make check-lef`), the sizing of every comparator afresh into `build/size`, the design point check (`make check-point`: worst INL and DNL of the committed point at most 0.40 LSB at the five corners on the schematic) and the two sign-off runs. The primitives' run compares the rebuilt table with the committed one and must end `SIGNOFF PASS`; the bank's run (`make signoff-bank`) may end `SIGNOFF OPEN` while its layout is missing, and fails on `FAIL` or `ERROR`. `.ci/run` does the same in a virtual environment under `build/venv`, prints `signoff/pending`, and prints the minutes of each stage.

The machine must provide the tools below. They are not part of the repository and no registry serves them.

| Tool | Used by |
| --- | --- |
| Rust (cargo) | the build and the Rust tests |
| ngspice | the bench tests and the sign-off |
| KLayout and the Python in `$PYTHON_EXE` | the kit's LVS deck in the Rust tests and in `make klvs`, and the guard-ring check |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, LVS and DRC decks |
| OpenROAD (`openroad`) | `make check-lef` |
| `signoff` | the sign-off |

The make targets take these variables:

| Variable | Default | Meaning |
| --- | --- | --- |
| `PYTHON` | `python3` | the Python that has numpy and pytest |
| `JOBS` | `2` | cores for cargo, the Rust test threads and the sign-off |
| `CARGO`, `SIGNOFF` | `cargo`, `signoff` | the commands to run |
| `PYTHON_KLAYOUT` | `$PYTHON_EXE` | the Python with the klayout module, for `make check-ring` |
| `KLVS_CELL` | `tiq_bank` | the cell of `build/views` that `make klvs` compares |
| `KIT_LEF` | the kit's `sg13g2_tech.lef` | the technology LEF that `make check-lef` reads first |

`make signoff` runs the sign-off alone, after building the views. `make clean` removes `build` and the cargo target folder.

## Cells

`target/release/ketiq list` names the cells of the catalogue, and `target/release/ketiq gen --out build/views` writes `CELL.spice`, `CELL.cdl`, `CELL.gds` and `CELL.lef` for each of them, together with `slice_targets.inc` (the targets and sized thresholds of the signed-off slices, which the slice bench reads). Widths are the total over all fingers, and every lone device has its own body tie.

| Cell | What it is |
| --- | --- |
| `hvn_w2_l1_f1` | sg13_hv_nmos, W = 2 um, L = 1 um, one finger |
| `hvn_w4p4_l0p45_f2` | sg13_hv_nmos, W = 4.4 um, L = 0.45 um, two fingers |
| `hvp_w3_l1_f1` | sg13_hv_pmos, W = 3 um, L = 1 um, one finger |
| `hvp_w6_l0p4_f3` | sg13_hv_pmos, W = 6 um, L = 0.4 um, three fingers |
| `tiq_booster` | booster inverter of every slice, from the design point |
| `tiq_selector` | mode selector of every slice: S1, a transmission gate from `vin` to the comparator, and S2, a single nmos that parks the comparator input at `vss` |
| `sw_gate_pair` | two transmission gates of different sizes on one common node |
| `sw_gate_pair_f2`, `sw_gate_pair_f3` | a transmission gate of 2 um per finger per device in two or three fingers, L = 0.45 um, and a 1 um nmos on one common node |
| `tiq_decoder` | resolution decoder in three rows: from `en`, `r1` and `r0` it drives a true and a complement line for each of the four slice groups (`a ab b bb c cb d db`) |
| `tiq_slice1`, `tiq_slice32`, `tiq_slice63` | comparator slices at both ends and the middle of the range: the selector, the comparator `tiq_comp<k>` sized by the table, and the booster chain, with ports `vin sel selb t vdd vss` |
| `mirror_n1x4`, `mirror_p1x4` | 1:4 current mirrors of 4 um long hv nmos and hv pmos units in one Activ, with a dummy gate at each end, ports `in out vss` and `in out vdd` |
| `ring_p_demo` | a 0.5 um p-tap guard ring on vss around `hvn_w2_l1_f1`, whose body it ties, ports `d g s vss` |
| `tiq_column` | the 63 slices of the sizing table stacked at the 8 um pitch, with vin and the group lines on Metal4 over the slices, the outputs on Metal2 to the right edge and the supplies on Metal4 straps, ports `vin a ab b bb c cb d db t1 ... t63 vdd vss` |
| `tiq_column_ring` | `tiq_column` inside a p-tap guard ring to vss, same ports |

`ketiq gen` also writes `tiq_bank.spice`, the schematic of the whole bank (the decoder and the 63 slices of the sizing table, ports `vin en r1 r0 t1 ... t63 vdd vss`), the bank's layout as `tiq_bank.gds`, `.lef` and `.cdl` (`tiq_column_ring` with the decoder below it and the supplies on TopMetal1 straps, described in *The comparator bank*), and `design.inc`, the range that the bank's benches read. `views/tiq_bank.spice`, `views/tiq_bank.lef`, `bench/tiq_bank/design.inc` and `bench/prim/slice_targets.inc` are committed copies of generated files; the sign-off compares each with the one just built, and `make views` copies the built ones over them after a change of the design point, the sizing table or the generator.

Instances connect by port name: a misspelled, missing or doubled port of the subcell is refused with the instance and the port named.

`ketiq gen tiq_slice<k>` (and `tiq_comp<k>`) builds any slice of the sizing table, and `ketiq slices --out FILE` writes one netlist of all 63 slices, each subcircuit once, for the studies. Both take `--design` and `--sizing` to build from other files than the committed ones. Without them, `ketiq gen`, `ketiq slices` and `ketiq size` read `data/design_point.toml`, `data/tiq_sizing.csv` and `data/hv_fit.toml` from the folder you run them in, each time they run, so an edited design point needs no rebuild of the binary. Run them from the repository root; a missing file is reported with the option that names it. `ketiq list` reads neither file.

## Sizing

`data/design_point.toml` holds what every slice shares: the range V_lo to V_hi, the comparator length L_c, the smaller device that sets the area floor and the nmos finger width, the booster and the switches. `target/release/ketiq size` sizes the 63 comparators from it and from the square-law fit `data/hv_fit.toml`, which must be taken at L_c, and writes `data/tiq_sizing.csv`. Each slice is simulated whole in ngspice at tt, one process with one thread per step, in its own folder under `build/size` (`--runs`). `--jobs N` sizes N slices at a time (default 2) and `--only 1,32,63` sizes only the slices listed. The header of the table names the command and the design point it came from, and each row gives the widths and fingers of both devices, the threshold read on the chain, its residual against the target and the local step of one legal width. The rule and the search are described in `doc/tiq_bank.rst`.

A full rebuild costs about 0.8 CPU-min (24 s on two cores), so CI rebuilds the whole table (`make sizing`, into `build/size/tiq_sizing.csv`) and signoff's `[[rebuilt]]` compares it with the committed file, text for text. After a change of the design point, the fit or the slice, run `make sizing SIZING=data/tiq_sizing.csv` and commit the table with the change.

You can also write the views of a single device or inverter of your own:

```sh
target/release/ketiq gen mos --flavour sg13_hv_nmos --w 2u --l 1u --fingers 2 --out build/mine
target/release/ketiq gen inverter --wn 1u --ln 0.45u --wp 2u --lp 0.45u --name my_inv --out build/mine
```

Sizes take a unit (`2.2u`, `450n`) or are given in nanometres, and a size that breaks a kit rule is refused with the rule's name (for example Gat.a3 for an hv gate shorter than 0.45 um).

## Sign-off

`signoff` is a tool that the project needs and that is installed on the machine, not kept in this repository. `signoff run signoff/primitives.toml` must be run from the root of the repository after the views are built, and `make signoff` does both. It checks the LEF, LVS, extraction and DRC of every cell, runs the benches of `bench/prim` (among them the mirror bench `bench/prim/mirror.sp` and its four ratio rows) against the limits in `signoff/primitives.toml` at its corners (tt, and ss and ff at -40 C and 85 C), compares the rebuilt sizing table and slice targets with the committed ones, and plants four faults in a copy of the built bank, `tiq_bank.gds`: `ring_removed` must make `make check-ring` print `guard ring missing`, `ring_spacing_cut` must fail drc, and `thermo_short` (a Metal2 bridge between the t31 and t32 wires) and `standby_open` (the contacts between S2 and g_32 removed) must fail lvs. The bank's own layout is signed off here, in drc, lvs, pex and lef, beside the primitives. Its output is saved in `build/signoff.out` and its logs in `build/signoff/primitives`.

signoff's drc runs the kit's KLayout deck, whose Mn.e (M2.e to M5.e: 0.24 um beside a line wider than 0.39 um over a run of more than 1 um) marks a narrow line beside a wide one but not two wide shapes closer than 0.24 um, so signoff does not show that case. The generator refuses a rail stack of the bank that breaks Mn.e, and the cargo test `no_two_metal_shapes_break_mn_e` (`tests/bank_layout.rs`) holds every pair of the bank's drawn Metal2 to Metal5 rectangles to it. No other cell is held to Mn.e by a check of its own.

The last line of the output is the verdict. Only a last line that begins `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `PARTIAL`, `FAIL` and `ERROR` are not, and `make signoff` fails on each of them.

`signoff run signoff/tiq_bank.toml` runs the bank's benches in `bench/tiq_bank` (transfer, supply, parked, modes, step and wake) at the five corners, the 40 mismatch samples of the transfer bench at tt, and the planted fault `faults/pmos_widened.patch`, which must make `dnl6_max` fail. Each row is held to the schematic and stands in `signoff/pending`, because one run of the benches on the laid-out bank's extraction costs several times the CI budget; `make postsim` runs them on it outside CI. `make signoff-bank` runs it and prints its minutes; it took 22.1 min on two cores in the clean-clone CI of commit e634079.

`make presim` runs every bench of the bank at the five corners with `signoff sim --schematic --samples 0`, on its schematic (folder `build/presim`) and on the extracted-slice bank (folder `build/presim_xslices`), with the transfer's long form, and writes the datasheet's pre-extraction tables `doc/tiq_bank_presim.rst` and plot. It runs outside CI and exits 1 when a row is missed, pending or not. `make postsim` extracts the laid-out bank whole with wire resistance and capacitance (`build/xbank`), runs the same benches with the transfer's short form on it (folder `build/postsim`) and on the schematic (folder `build/postsim_schematic`), and writes `doc/tiq_bank_postsim.rst`, the laid-out bank's table with its differences from the schematic at each corner. Like `make presim`, it runs outside CI and exits 1 when a row is missed. `python3 bench/post/rails.py build/xbank/tiq_bank.spice` then prints the resistance from the vdd, vss and vin ports to their farthest and nearest device terminals on that extraction, with the slice of each (`--without-bulk` leaves out the body terminals, `--each-slice` adds every slice's own). `make crossings` runs the transfer bench at the 28 conditions of `bench/tiq_bank/crossings.toml` and the step and wake benches at the slow ones with 3.0 V (`bench/tiq_bank/crossings_slow.toml`). signoff runs the post scripts as `python3` from PATH, so the Makefile puts `build/venv/bin` first; when you run `signoff sim` by hand, do the same, because `settle.py` needs spicelib.

The transfer bench that signoff runs is the short form: a 5 mV sweep over 0.6 V to 2.4 V finds each output's bracket, and one sweep over a list of points reads every output at 0.5 mV inside its own bracket, so each threshold is read within 0.25 mV (`vt_bound_mv`). The long form (`bench/tiq_bank/transfer_long.sp`) bisects every bracket on the outputs to below 1 uV and gives the datasheet's figures; `make transfer-long` runs it at the five corners into `build/transfer_long`, and `-D transfer=transfer_long` selects it in any `signoff sim` of `signoff/tiq_bank.toml`. A test in CI compares the two at k = 1, 32 and 63 at tt.

`make xslices` (outside CI) builds the extracted-slice bank, which stands in for the laid-out bank in budgets and estimates: every slice and the decoder is extracted alone with `signoff extract bench/xslices/extract.toml` (parasitics rc), and `bench/xslices/join.py` joins them by the schematic's top cell into `build/xslices/tiq_bank.spice`, checking that each extracted cell has the schematic's ports in order. It holds no wiring between the slices, so its run times and figures are lower bounds for the laid-out bank. `-D views=build/xslices` runs any bench of `signoff/tiq_bank.toml` on it.

`make xcolumn` (outside CI) builds the extracted-column bank the same way from `tiq_column` and the decoder (`bench/xslices/extract_column.toml`): `join.py --column` puts the column's extraction in place of the slices after checking that the column holds the schematic's slices on the same nets. It holds the wiring between the slices but none between the column and the decoder. `-D views=build/xcolumn` runs a bench on it.

`make check-ring` (part of `make test`) runs `checks/guard_ring.py` on the bank's `build/views/tiq_bank.gds` with `$PYTHON_KLAYOUT`. It finds the one `tiq_column` instance and passes only when a closed p-tap ring (Activ under pSD, outside NWell) with closed Metal1 over it, contacts on every side and a `vss` label on its Metal1 encloses the instance's box. Otherwise it prints `guard ring missing` (also when p-tap lies beside one side of the column alone, as the decoder's taps do), where the ring or its Metal1 is open, or what else fails, and exits 1, as it does on a missing or unreadable GDS. It does not judge spacings, widths or latch-up distances, which drc does. It has no prerequisite, so it never rebuilds the GDS that a planted fault has damaged.

`make klvs` (part of `make test`) compares `build/views/tiq_bank.gds` with `build/views/tiq_bank.cdl` in the kit's KLayout LVS deck (`run_lvs.py`, deep mode) through `ketiq klvs`, with its outputs in `build/klvs`. The deck's script exits 0 on a mismatch too, so `ketiq klvs` reads the verdict line from the deck's log `build/klvs/tiq_bank.log`. It prints the verdict and the run's seconds on one line, and exits 1 on a mismatch, a missing file, a failed or killed deck (after 600 s) and a log without exactly one verdict, always naming the log. `make klvs KLVS_CELL=tiq_column_ring` runs another cell of the views, which takes about 8 s on one core. You can open `build/klvs/tiq_bank.lvsdb` in KLayout's netlist browser to find a mismatch.

`make check-lef` (part of `make test`) runs `checks/lef_read.py`, which reads the kit's technology LEF and then `build/views/tiq_bank.lef` in OpenROAD and passes only when OpenROAD exits 0 with no warning or error and creates exactly one macro, `tiq_bank`. OpenROAD reads a pin on a layer that the kit lacks with a warning and still creates the macro, so every warning fails the check. It prints each offending line and exits 1, also when `openroad` is missing, crashes, prints nothing or runs longer than 120 s. You can check any cell of the views with `python3 checks/lef_read.py TECH.lef build/views/CELL.lef`.

`make check-gates` (part of `make test`) runs `checks/floating_gates.py` on the bank's schematic, and on the extracted-slice bank when `make xslices` has built it. Every MOS gate net must reach a port of the top cell through resistors and MOS channels, because a DC operating point parks a floating gate at a rail and no bench sees it. It exits 1 and names each floating net, and exits 2 on a netlist it cannot read (a missing file, an unbalanced `.subckt`, an unknown subcircuit, an `.include`).

You can run a bench of the bank by hand with the models and the netlist in front of it, as `bench/deckrun.py` does for the tests: the deck's title line, then `.lib cornerMOShv.lib mos_tt`, `.include build/views/tiq_bank.spice`, `.param vdd=3.3` and the rest of the deck, in a folder that holds the kit's `.spiceinit`.

Every figure, cell and planted fault that is not met or not built yet stands in `signoff/pending`, one row each. A row must be removed once nothing under it fails.

## Python packages

The bench scripts drive ngspice in batch mode and read its printed output themselves. `bench/post/settle.py` reads the step and wake benches' raw files with spicelib. numpy, matplotlib (for the study plots), spicelib and pytest are pinned in `requirements.txt`.

## Repository layout

| Path | Contents |
| --- | --- |
| `Cargo.toml`, `src/` | the library and the `ketiq` command (`src/bin/ketiq.rs`), with the primitives in `src/prim`, the design point, sizing and slice in `src/tiq`, the ngspice runner in `src/sim` and the KLayout LVS runner in `src/klvs.rs` |
| `tests/` | Rust tests, with the LVS cases and log fixtures they read, and `tests/cases/ring/make_cases.py`, which builds the guard-ring check's test layouts |
| `bench/prim/` | ngspice benches of the primitives, used by the sign-off, and their pytest tests |
| `bench/tiq_bank/`, `bench/post/` | the bank's benches and their post scripts (`linearity.py`, `modes.py`, `settle.py` for step and wake, and `presim.py` for the datasheet), with their tests |
| `views/` | the bank's committed schematic |
| `faults/` | planted faults that the sign-off applies to a copy of the project (a patch, or a damage script for a built GDS) |
| `checks/` | the project's own checks of netlists and layouts (`floating_gates.py`, `guard_ring.py`, `lef_read.py`) and their tests |
| `bench/fit/` | `fit_hv.py`, the square-law fit of the hv devices, and its tests |
| `bench/study/` | the studies of the bank, on the generator's netlists, with their tests: range, booster, mismatch and speed (reports `doc/study_*.rst`); `point.py` runs a candidate point on the bank's own benches |
| `data/` | `hv_fit.toml`, the committed fit that the threshold estimate uses, `design_point.toml` and the generated sizing table `tiq_sizing.csv` |
| `signoff/` | the sign-off configuration, the limits of `tiq_bank` and the pending list |
| `doc/` | the primitives' user guide, notes on the bank, the bank's datasheet, studies and the design review table |
| `.ci/run` | the CI entry point |
