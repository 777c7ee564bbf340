# Ketiq build and test

PYTHON ?= python3
CARGO ?= cargo
SIGNOFF ?= signoff
JOBS ?= 2

# signoff runs the post scripts as python3, which must be the one that holds requirements.txt
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

BINARY := target/release/ketiq
VIEWS := build/views
SIZING := build/size/tiq_sizing.csv

.PHONY: all test rust-test bench-test sizing check-point signoff signoff-bank views presim postsim crossings xslices xcolumn check-gates check-ring klvs check-lef transfer-long clean FORCE
.NOTPARALLEL:

all: $(VIEWS)/.built

# Let cargo judge whether the binary is stale. It leaves an up-to-date binary
# untouched, so the views are written again only when the binary, the design point
# or the sizing table changed.
$(BINARY): FORCE
	$(CARGO) build --release -j $(JOBS)

# Write the views into an empty folder, so that a cell dropped from the
# catalogue leaves no stale views behind for signoff to read.
$(VIEWS)/.built: $(BINARY) data/design_point.toml data/tiq_sizing.csv
	rm -rf $(VIEWS)
	$(BINARY) gen --out $(VIEWS)
	touch $@

test: all rust-test bench-test check-gates check-ring klvs check-lef sizing check-point signoff signoff-bank

# Size every slice afresh into build/size, for signoff to compare with the
# committed table. `make sizing SIZING=data/tiq_sizing.csv` rewrites the committed one.
sizing: $(BINARY)
	@echo "== sizing"
	$(BINARY) size --out $(SIZING) --runs build/size/runs --jobs $(JOBS)

rust-test: all
	@echo "== cargo test"
	$(CARGO) test --release -j $(JOBS) -- --test-threads=$(JOBS)

bench-test: all
	@echo "== pytest"
	$(PYTHON) -m pytest -v -p no:cacheprovider bench checks

# Check the gates of the bank's schematic and of its extraction from the layout, which signoff
# writes to build/extracted. Check the extracted-slice bank too when make xslices has built it, outside CI.
check-gates: all
	@echo "== floating gates"
	$(PYTHON) checks/floating_gates.py $(VIEWS)/tiq_bank.spice
	rm -f build/extracted/tiq_bank.spice
	$(SIGNOFF) extract signoff/primitives.toml tiq_bank
	$(PYTHON) checks/floating_gates.py build/extracted/tiq_bank.spice
	@if [ -f build/xslices/tiq_bank.spice ]; then \
		echo "$(PYTHON) checks/floating_gates.py build/xslices/tiq_bank.spice"; \
		$(PYTHON) checks/floating_gates.py build/xslices/tiq_bank.spice; \
	else \
		echo "check-gates: skipped build/xslices/tiq_bank.spice, which is not built (make xslices, outside CI)"; \
	fi

# Check the guard ring around the column of the built bank with KLayout's Python. The target builds nothing,
# because a planted fault damages the built GDS and then runs it.
PYTHON_KLAYOUT ?= $(PYTHON_EXE)
check-ring:
	@echo "== guard ring"
	@if [ -z "$(PYTHON_KLAYOUT)" ]; then \
		echo "check-ring: set PYTHON_EXE or PYTHON_KLAYOUT to a Python with the klayout module"; \
		exit 1; \
	fi
	$(PYTHON_KLAYOUT) checks/guard_ring.py $(VIEWS)/tiq_bank.gds

# Compare the bank's layout with its CDL netlist in the kit's KLayout LVS deck. The deck's script
# exits 0 on a mismatch too, so ketiq reads the verdict from the deck's log. Run another cell of
# the views with make klvs KLVS_CELL=tiq_column_ring.
KLVS_CELL ?= tiq_bank
KLVS := build/klvs
klvs: all
	@echo "== kit lvs"
	$(BINARY) klvs --gds $(VIEWS)/$(KLVS_CELL).gds --netlist $(VIEWS)/$(KLVS_CELL).cdl --top $(KLVS_CELL) --out $(KLVS)

# Read the bank's LEF in OpenROAD after the kit's technology LEF. Any warning fails, because
# OpenROAD only warns about a layer that the technology lacks and still creates the macro.
KIT_LEF ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
check-lef: all
	@echo "== lef"
	$(PYTHON) checks/lef_read.py $(KIT_LEF) $(VIEWS)/tiq_bank.lef

# Judge the verdict on the last line alone, because the lines above it name
# checks that passed. Signoff follows the verdict with a tally on the same line
# (SIGNOFF PASS primitives: 7 passed), so only the words after the verdict may differ.
# Hold the committed design point and sizing table to worst |INL| and |DNL| of at most
# 0.40 LSB at the five corners on the schematic; the 6-bit current is printed beside them.
check-point: all
	@echo "== design point"
	$(PYTHON) bench/study/range/range_study.py --check --out build/check_point --jobs $(JOBS)

signoff: all sizing
	@echo "== signoff"
	$(SIGNOFF) run signoff/primitives.toml -j $(JOBS) 2>&1 | tee build/signoff.out
	@verdict="$$(tail -n 1 build/signoff.out)"; \
	case "$$verdict" in \
		"SIGNOFF PASS" | "SIGNOFF PASS "*) ;; \
		*) echo "make: not signed off, the last line of build/signoff.out is '$$verdict'"; exit 1 ;; \
	esac

# The bank has no layout yet, so its run may end OPEN while every open row is pending; FAIL
# and ERROR stop the build. The minutes of the run are printed with its verdict.
signoff-bank: all
	@echo "== signoff bank"
	@started=$$(date +%s); \
	$(SIGNOFF) run signoff/tiq_bank.toml -j $(JOBS) 2>&1 | tee build/signoff_bank.out; \
	verdict="$$(tail -n 1 build/signoff_bank.out)"; \
	echo "make: signoff run signoff/tiq_bank.toml took $$(( ($$(date +%s) - started) / 60 )) min $$(( ($$(date +%s) - started) % 60 )) s"; \
	case "$$verdict" in \
		"SIGNOFF PASS" | "SIGNOFF PASS "* | "SIGNOFF OPEN" | "SIGNOFF OPEN "*) ;; \
		*) echo "make: the bank failed its sign-off, the last line of build/signoff_bank.out is '$$verdict'"; exit 1 ;; \
	esac

# Copy the generated files that are committed over their committed copies, after a change of
# the design point, the sizing table or the generator.
views: all
	cp $(VIEWS)/tiq_bank.spice views/tiq_bank.spice
	cp $(VIEWS)/tiq_bank.lef views/tiq_bank.lef
	cp $(VIEWS)/slice_targets.inc bench/prim/slice_targets.inc
	cp $(VIEWS)/design.inc bench/tiq_bank/design.inc

# Run every bench of the bank at every corner on its schematic and on the extracted-slice bank,
# outside CI, with the transfer's long form, and write the datasheet's pre-extraction figures
# from signoff's values. signoff sim exits 1 on a missed row even when the row is pending, so the
# figures are written first and the target fails after.
PRESIM_BENCHES := transfer supply parked modes step wake
PRESIM := build/presim
presim: all xslices
	@echo "== presim"
	@status=0; \
	$(SIGNOFF) sim signoff/tiq_bank.toml $(PRESIM_BENCHES) --schematic --samples 0 -j $(JOBS) -D transfer=transfer_long --out $(PRESIM) || status=$$?; \
	$(SIGNOFF) sim signoff/tiq_bank.toml $(PRESIM_BENCHES) --schematic --samples 0 -j $(JOBS) -D transfer=transfer_long -D views=build/xslices --out $(PRESIM)_xslices || status=$$?; \
	$(PYTHON) bench/post/presim.py --values $(PRESIM)/spec/values.csv --extracted-values $(PRESIM)_xslices/spec/values.csv --out doc/tiq_bank_presim.rst --plot doc/tiq_bank_presim_linearity.png || status=1; \
	exit $$status

# Extract the laid-out bank whole (rc) and run the same benches on it and on the schematic, outside
# CI, both with the transfer's short form, and write the laid-out bank's figures with their
# differences from the schematic. As in presim, the page is written before the target fails.
POSTSIM := build/postsim
XBANK := build/xbank
postsim: all
	@echo "== postsim"
	rm -f build/extracted/tiq_bank.spice
	$(SIGNOFF) extract signoff/primitives.toml tiq_bank
	rm -rf $(XBANK)
	mkdir -p $(XBANK)
	cp build/extracted/tiq_bank.spice $(XBANK)/tiq_bank.spice
	@status=0; \
	$(SIGNOFF) sim signoff/tiq_bank.toml $(PRESIM_BENCHES) --schematic --samples 0 -j $(JOBS) -D views=$(XBANK) --out $(POSTSIM) || status=$$?; \
	$(SIGNOFF) sim signoff/tiq_bank.toml $(PRESIM_BENCHES) --schematic --samples 0 -j $(JOBS) --out $(POSTSIM)_schematic || status=$$?; \
	$(PYTHON) bench/post/presim.py --values $(POSTSIM)_schematic/spec/values.csv --laid-out-values $(POSTSIM)/spec/values.csv --out doc/tiq_bank_postsim.rst || status=1; \
	exit $$status

# Run the bank's transfer at the crossings of process, temperature and supply, and its step and
# wake-up at the slow ones with 3.0 V, outside CI.
crossings: all
	@echo "== crossings"
	@status=0; \
	$(SIGNOFF) sim bench/tiq_bank/crossings.toml transfer --schematic --samples 0 -j $(JOBS) --out build/crossings_bank || status=$$?; \
	$(SIGNOFF) sim bench/tiq_bank/crossings_slow.toml step wake --schematic --samples 0 -j $(JOBS) --out build/crossings_slow || status=$$?; \
	exit $$status

# Extract every slice and the decoder alone (rc), and join them by the schematic's top cell into
# the extracted-slice bank, outside CI. It has no wiring between the slices. Run a bench on it
# with signoff sim signoff/tiq_bank.toml BENCH --schematic -D views=build/xslices.
XSLICES := build/xslices
XSLICE_CELLS := $(foreach k,$(shell seq 1 63),tiq_slice$(k)) tiq_decoder
xslices: all
	@echo "== xslices"
	rm -rf $(XSLICES)
	rm -f $(foreach cell,$(XSLICE_CELLS),build/extracted/$(cell).spice)
	$(BINARY) gen --out $(XSLICES)/views $(XSLICE_CELLS) >/dev/null
	$(SIGNOFF) extract bench/xslices/extract.toml
	$(PYTHON) bench/xslices/join.py --schematic $(VIEWS)/tiq_bank.spice --extracted build/extracted --out $(XSLICES)/tiq_bank.spice

# Extract the column and the decoder alone (rc), and join them by the schematic's top cell into the
# extracted-column bank, outside CI. It holds the wiring between the slices, but none between the
# column and the decoder. Run a bench on it with -D views=build/xcolumn.
XCOLUMN := build/xcolumn
xcolumn: all
	@echo "== xcolumn"
	rm -rf $(XCOLUMN)
	rm -f build/extracted/tiq_column.spice build/extracted/tiq_decoder.spice
	$(BINARY) gen --out $(XCOLUMN)/views tiq_column tiq_decoder >/dev/null
	$(SIGNOFF) extract bench/xslices/extract_column.toml
	$(PYTHON) bench/xslices/join.py --schematic $(VIEWS)/tiq_bank.spice --column $(XCOLUMN)/views/tiq_column.spice --extracted build/extracted --out $(XCOLUMN)/tiq_bank.spice

# Read every threshold by bisection on its output at the five corners on the schematic, outside
# CI, and print the DNL and INL extremes with their codes. A corner whose figures are missing fails.
TRANSFER_LONG := build/transfer_long
TRANSFER_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
transfer-long: all
	@echo "== transfer long form"
	@status=0; \
	$(SIGNOFF) sim signoff/tiq_bank.toml transfer -D transfer=transfer_long --schematic --samples 0 -j $(JOBS) --out $(TRANSFER_LONG) || status=$$?; \
	printf '%-8s %-20s %-20s %-20s %-20s %s\n' corner "DNL max (k)" "DNL min (k)" "INL max (k)" "INL min (k)" "bound mV"; \
	for corner in $(TRANSFER_CORNERS); do \
		awk -F ' = ' -v corner=$$corner '{ value[$$1] = $$2 } \
			END { line = sprintf("%-8s", corner); \
				split("dnl6_max dnl6_min inl6_max inl6_min", names, " "); \
				for (i = 1; i <= 4; i++) { \
					if (!((names[i] "_lsb") in value) || !((names[i] "_code") in value)) exit 1; \
					line = line sprintf(" %-20s", sprintf("%+.4f LSB (%d)", value[names[i] "_lsb"], value[names[i] "_code"])); \
				} \
				if (!("vt_bound_mv" in value)) exit 1; \
				print line " " value["vt_bound_mv"] }' \
			$(TRANSFER_LONG)/spec/transfer/$$corner/post.log \
		|| { echo "make: no DNL and INL extremes for $$corner in $(TRANSFER_LONG)"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
	$(CARGO) clean
