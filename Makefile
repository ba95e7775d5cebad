# powtri: benches, tests and sign-off

CONFIG := signoff/powtri.toml
CASE ?= tune
CORNER ?= tt
IBIAS ?= 2u
ICTRL ?= 2u
TEMP ?=

CASES := tune power linearity drift supply startup biasstart biasloop gmloop
CORNERS := tt ss ff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: bench check test signoff blocks budget layout pex model datasheet clean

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

check: test
	@mkdir -p build
	$(MAKE) --no-print-directory signoff

budget layout pex model datasheet:
	@echo "make $@: not built yet; it stands as an open item in signoff/pending" >&2; exit 1

clean:
	rm -rf build

# block benches, plain ngspice at one corner; each prints its own figures
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)

blocks:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "make blocks: unknown CORNER '$(CORNER)'; one of: $(CORNERS)" >&2; exit 2;; esac
	@mkdir -p build/blocks/$(CORNER)
	@for deck in $(BLOCK_BENCHES); do \
	  name=$$(basename $$deck .sp); \
	  if [ $(CORNER) != tt ] && grep -q 'sky130.lib.spice tt_mm' $$deck; then echo "== $$name: mismatch bench, run at tt only"; continue; fi; \
	  benches/blocks/corner.sh $(CORNER) < $$deck > build/blocks/$(CORNER)/$$name.sp; \
	  ngspice -b build/blocks/$(CORNER)/$$name.sp > build/blocks/$(CORNER)/$$name.log 2>&1 || { echo "$$name: ngspice failed, see build/blocks/$(CORNER)/$$name.log"; exit 1; }; \
	  echo "== $$name ($(CORNER))"; grep -E '^[a-z_0-9.]+ += +[-+0-9.eE]+ *$$' build/blocks/$(CORNER)/$$name.log; \
	done
