MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PYTHON ?= python3
CONFIG := signoff/polder.toml
CORNERS ?= tt ss ss_cold
TCLSH ?= tclsh
MEASURED ?= cmlbuf_x1 cmllat_x1

.PHONY: cells lef drc lvs pex sim views tid unit rules signoff pending test clean

cells:
	$(MAGIC) tools/build.tcl </dev/null > build.log 2>&1 || { grep '^build:' build.log; exit 1; }
	@grep '^build:' build.log

# copy rebuilt LEF into lef/ for committing
lef: cells
	cp build/lef/*.lef lef/

drc lvs pex:
	$(SIGNOFF) run $(CONFIG) --only $@

# the benches on the extracted netlists, the measured table, then datasheets and Verilog
sim:
	CORNERS="$(CORNERS)" $(TCLSH) tools/measure.tcl $(MEASURED)
	@for cell in $(MEASURED); do \
		$(TCLSH) tools/datasheet.tcl $$cell build/datasheet && \
		$(TCLSH) tools/verilog.tcl $$cell build/verilog || exit 1; \
	done

# copy the views of the last make sim into datasheet/ and verilog/ for committing
views:
	cp $(MEASURED:%=build/datasheet/%.md) datasheet/
	cp $(MEASURED:%=build/verilog/%.v) verilog/

# the total-dose study of the central cells and their twins at ss, ss_cold and tt, through
# signoff/tid.toml, into build/tid and doc/tid.md (make cells first)
tid:
	$(TCLSH) tools/tid.tcl study

unit:
	$(MAGIC) tests/all.tcl </dev/null > build/unit.log 2>&1; status=$$?; \
		grep -E '^(==== |---- |listed miss|[0-9]+ passed)' build/unit.log; exit $$status

# the hardening deck on every built cell, with the guard mode, VBN mode and storage labels
# that the template records for it
CELL_MODES := import json, sys; entry = json.load(open(sys.argv[1]))["cells"].get(sys.argv[2], {}); \
	print(" ".join(f"-rd {key}={entry[key]}" for key in ("guard", "vbn", "storage") if key in entry))

rules:
	@mkdir -p build/rules
	@ls build/gds/*.gds >/dev/null 2>&1 || { echo "rules: no GDS in build/gds (make cells first)"; exit 1; }
	@status=0; for gds in build/gds/*.gds; do \
		cell=$$(basename $$gds .gds); \
		echo "== $$cell"; \
		$(KLAYOUT) -b -r rules/polder.drc -rd input=$$gds -rd report=build/rules/$$cell.lyrdb \
			-rd template=spec/template.json $$($(PYTHON) -c '$(CELL_MODES)' spec/template.json $$cell) \
			> build/rules/$$cell.log 2>&1 || status=1; \
		cat build/rules/$$cell.log; \
	done; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: cells rules sim signoff pending
	@mkdir -p build
	$(MAKE) --no-print-directory unit

clean:
	rm -rf build build.log
