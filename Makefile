MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIGNOFF ?= signoff
CONFIG := signoff/polder.toml
CORNERS ?= tt ss ss_cold
BENCHES ?= dc_cmlbuf_x1

.PHONY: cells lef drc lvs pex sim unit signoff pending test clean

cells:
	$(MAGIC) tools/build.tcl </dev/null > build.log 2>&1 || { grep '^build:' build.log; exit 1; }
	@grep '^build:' build.log

# copy rebuilt LEF into lef/ for committing
lef: cells
	cp build/lef/*.lef lef/

drc lvs pex:
	$(SIGNOFF) run $(CONFIG) --only $@

sim:
	@for corner in $(CORNERS); do for bench in $(BENCHES); do \
		echo "== $$bench $$corner"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	done; done

unit:
	$(MAGIC) tests/all.tcl </dev/null > build/unit.log 2>&1; status=$$?; \
		grep -E '^(==== |---- |listed miss|[0-9]+ passed)' build/unit.log; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: cells signoff pending
	@mkdir -p build
	$(MAKE) --no-print-directory unit

clean:
	rm -rf build build.log
