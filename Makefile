# powtri: benches, tests and sign-off

CONFIG := signoff/powtri.toml
CASE ?= tune
CORNER ?= tt
IBIAS ?= 2u
ICTRL ?= 2u
TEMP ?=

CASES := tune power linearity linearity_mc drift supply startup chatter biasstart biasloop gmloop
CORNERS := tt ss ff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: bench check test signoff blocks crossings budget layout layout-png pex model datasheet clean

bench:
	@case " $(CASES) " in *" $(CASE) "*) ;; *) echo "make bench: unknown CASE '$(CASE)'; one of: $(CASES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make bench: unknown CORNER '$(CORNER)'; one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(CASE) --corner $(CORNER) --samples 0 --at ibias=$(IBIAS) --at ictrl=$(ICTRL)$(if $(TEMP), --at temp=$(TEMP))

test:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^\s*$$' signoff/pending; exit $$status

check: test layout
	@mkdir -p build
	$(MAKE) --no-print-directory signoff

model datasheet:
	@echo "make $@: not built yet; it stands as an open item in signoff/pending" >&2; exit 1

# drawn blocks, each from its own Magic script; only the scripts are committed
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@test -f "$(MAGICRC)" || { echo "make layout: no sky130A magicrc under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 1; }
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  echo "== $$cell"; \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > build/layout/$$cell.log 2>&1 </dev/null; \
	  test -s build/layout/$$cell.gds || { echo "make layout: $$cell.gds not written, see build/layout/$$cell.log" >&2; exit 1; }; \
	done

# the rows that run on extracted blocks, and the bench behind each
PEX_BENCH_duty := tune
PEX_BENCH_centre := tune

pex: layout
	@test -n "$(PEX_BENCH_$(CASE))" || { echo "make pex: unknown CASE '$(CASE)'; one of: duty centre" >&2; exit 2; }
	signoff extract $(CONFIG)
	signoff sim $(CONFIG) $(PEX_BENCH_$(CASE)) --corner tt

layout-png: layout
	$(PYTHON_EXE) -m powtri.layout_png build/layout doc

budget:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make budget: unknown CORNER '$(CORNER)'; one of: $(CORNERS)" >&2; exit 2;; esac
	python3 -m powtri.budget --corner $(CORNER)

clean:
	rm -rf build

# block benches through signoff at one corner; each prints its own figures
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

blocks:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make blocks: unknown CORNER '$(CORNER)'; one of: $(CORNERS)" >&2; exit 2;; esac
	@status=0; for name in $(BLOCK_BENCHES); do \
	  echo "== $$name ($(CORNER))"; \
	  signoff sim $(CONFIG) $$name --corner $(CORNER) --samples 0 || status=1; \
	done; exit $$status

# crossings of the specification's ranges, outside sign-off; results go to doc/crossings.rst by hand
CROSSINGS := ss_hot_high ss_cold_low ff_hot_low_supply
CROSSING_BENCHES := linearity supply startup $(BLOCK_BENCHES)

crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for name in $(CROSSING_BENCHES); do \
	  echo "== $$name ($$corner)"; \
	  signoff sim benches/crossings.toml $$name --corner $$corner --samples 0 --out build/crossings/$$corner/$$name 2>&1 | tee build/crossings/$$name.$$corner.log; \
	done; done
