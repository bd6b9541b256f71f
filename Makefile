# ----------------------------------------------------------------------------
# Makefile : builds every view of telltale-gain and runs its checks
# ----------------------------------------------------------------------------

PYTHON  ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
export TMPDIR := /tmp
export PDK ?= ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists drivers test check clean

all: netlists ctrl drivers

include mk/ctrl.mk

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: cells/tg_rowdec.sp cells/tg_macro.sp

cells/tg_rowdec.sp: scripts/gen_rowdec.py
	$(PYTHON) $< $@

cells/tg_macro.sp: scripts/gen_macro.py
	$(PYTHON) $< $@

# ----------------------------------------------------------------------------
# Bench drivers for d_cosim
# ----------------------------------------------------------------------------
drivers: build/tb/tg_macro_driver.vvp build/tb/tg_power_driver.vvp

build/tb/tg_macro_driver.vvp: tb/tg_macro_driver.v tests/cases/macro_random_words.hex
	mkdir -p $(@D)
	$(IVERILOG) -g2005 -o $@ -Ptg_macro_driver.WORDS_FILE=\"$(abspath tests/cases/macro_random_words.hex)\" $<

build/tb/tg_power_driver.vvp: tb/tg_power_driver.v
	mkdir -p $(@D)
	$(IVERILOG) -g2005 -o $@ $<

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

# The CPU time of every simulation is printed after each run, pass or fail.
check: test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		start=$$(date +%s); \
		$(SIGNOFF) run $$config; verdict=$$?; \
		echo "== $$config took $$(( $$(date +%s) - start )) s; CPU time of each run:"; \
		grep -H "Total analysis time" build/signoff/$$(basename $$config .toml)/spec/*/*/run.log \
			| sed -e 's#^build/signoff/[^/]*/spec/##' -e 's#/run.log:Total analysis time (seconds)##'; \
		[ $$verdict -eq 0 ] || exit 1; \
	done

clean:
	rm -rf build
