# Ketiq build and test

PYTHON ?= python3
CARGO ?= cargo
SIGNOFF ?= signoff
JOBS ?= 2

BINARY := target/release/ketiq
VIEWS := build/views
SIZING := build/size/tiq_sizing.csv

.PHONY: all test rust-test bench-test sizing check-point signoff clean FORCE
.NOTPARALLEL:

all: $(VIEWS)/.built

# Let cargo judge whether the binary is stale. It leaves an up-to-date binary
# untouched, so the views are written again only when the binary changed.
$(BINARY): FORCE
	$(CARGO) build --release -j $(JOBS)

# Write the views into an empty folder, so that a cell dropped from the
# catalogue leaves no stale views behind for signoff to read.
$(VIEWS)/.built: $(BINARY)
	rm -rf $(VIEWS)
	$(BINARY) gen --out $(VIEWS)
	touch $@

test: all rust-test bench-test sizing check-point signoff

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
	$(PYTHON) -m pytest -v -p no:cacheprovider bench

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

clean:
	rm -rf build
	$(CARGO) clean
