# ----------------------------------------------------------------------------
# Makefile : builds every view of telltale-gain and runs its checks
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
CROSSING_CORES ?= 4
export TMPDIR := /tmp
export PDK ?= ihp-sg13g2

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists drivers trace plots setup test check crossings clean

all: netlists ctrl drivers energy layout trace

include mk/ctrl.mk
include mk/energy.mk
include mk/layout.mk
include mk/flow.mk

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: cells/tg_rowdec.sp cells/tg_macro.sp cells/tg_macro_power.sp benches/retention.sp \
          benches/retention_write.sp

cells/tg_rowdec.sp: scripts/gen_rowdec.py
	$(PYTHON) $< $@

benches/retention.sp: scripts/gen_retention_bench.py
	$(PYTHON) $< $@

benches/retention_write.sp: scripts/gen_retention_bench.py
	$(PYTHON) $< --write-path $@

cells/tg_macro.sp cells/tg_macro_power.sp &: scripts/gen_macro.py
	$(PYTHON) $< cells/tg_macro.sp cells/tg_macro_power.sp

# ----------------------------------------------------------------------------
# Bench drivers for d_cosim
# ----------------------------------------------------------------------------
drivers: build/tb/tg_macro_cosim.vvp build/tb/tg_power_driver.vvp

# ngspice runs one Icarus simulation per process, so the function run's
# driver and the controller's state logic are built into one image.
MACRO_COSIM := tb/tg_macro_cosim.v tb/tg_macro_driver.v tb/tg_ctrl_cosim.v $(CTRL_BUILD)/tg_ctrl_syn.v

build/tb/tg_macro_cosim.vvp: $(MACRO_COSIM) $(CTRL_CELLS) tests/cases/macro_random_words.hex
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tg_macro_cosim -o $@ \
	    -Ptg_macro_cosim.WORDS_FILE=\"$(abspath tests/cases/macro_random_words.hex)\" $(MACRO_COSIM) $(CTRL_CELLS)

build/tb/tg_power_driver.vvp: tb/tg_power_driver.v
	mkdir -p $(@D)
	$(IVERILOG) -g2005 -o $@ $<

# ----------------------------------------------------------------------------
# Coefficient trace of the specification
# ----------------------------------------------------------------------------
trace: tests/cases/spec_trace.txt

tests/cases/spec_trace.txt: scripts/gen_trace.py
	$(PYTHON) $< $@

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI
# ----------------------------------------------------------------------------
# Drawn from finished runs: the energy lines that the model bench writes at
# tt, and one or more folders whose spec/values.csv holds the retention and monitor_trip
# rows at the same points, as left by a run of the retention bench at every
# corner with --at temp=85 --samples 2 --out build/runs/retention.
ENERGY_RUN    ?= build/signoff/telltale/spec/model/tt/energy_lines.txt
RETENTION_RUN ?= build/runs/retention
# access at ss, 0 C over the stored level, from signoff sim of the access bench
# with --at temp=0 --at vret=0.65,0.70,0.80,0.90 --samples 0
ACCESS_RUN    ?= build/runs/access_levels

plots:
	$(PYTHON) scripts/plot_energy.py $(ENERGY_RUN) doc/read_energy.png
	$(PYTHON) scripts/plot_retention.py $(RETENTION_RUN) doc/retention_corners.png
	$(PYTHON) scripts/plot_access.py $(ACCESS_RUN) doc/access_level.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# The tests need pytest, NumPy and matplotlib, which a fresh machine lacks.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib

test: all setup
	$(PYTHON) -m pytest -q tests

# The CPU time of every configuration's run is printed, pass or fail, with
# the sum over all of them. scripts/cpu_account.py counts every descendant of
# signoff, the children of the command benches included, and fails when that
# count and the CPU time that the kernel charged to the run's cgroup differ.
CPU_BUDGET_S := 10800

check: test
	@mkdir -p build; failed=0; sum=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		start=$$(date +%s); rm -f build/cpu_$$name.txt; \
		$(PYTHON) scripts/cpu_account.py --out build/cpu_$$name.txt --logs build/signoff/$$name -- \
			$(SIGNOFF) run $$config; verdict=$$?; \
		cpu=$$(cat build/cpu_$$name.txt); \
		case $$cpu in error|"") echo "== CPU time of $$config could not be counted"; failed=1; cpu=0 ;; esac; \
		sum=$$(awk -v a=$$sum -v b=$$cpu 'BEGIN { printf "%.0f", a + b }'); \
		echo "== $$config took $$(( $$(date +%s) - start )) s and $$cpu s of CPU; analysis time of each run:"; \
		grep -rH "Total analysis time" --include=*.log build/signoff/$$name 2>/dev/null \
			| sed -e 's#^build/signoff/[^/]*/##' -e 's#:Total analysis time (seconds)##'; \
		[ $$verdict -eq 0 ] || failed=1; \
	done; \
	echo "== CPU time of every signoff run, every child counted: $$sum s"; \
	if [ $$sum -gt $(CPU_BUDGET_S) ]; then \
		echo "== the sum is over the budget of $(CPU_BUDGET_S) s (open item budget_cpu_time in signoff/pending)"; \
	fi; \
	exit $$failed

# ----------------------------------------------------------------------------
# Crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
# The block benches at fast and hot with low supply and with the passives
# against the transistors, recorded in the Crossings document.
crossings: all
	$(SIGNOFF) run -j $(CROSSING_CORES) crossings/telltale_crossings.toml

clean:
	rm -rf build
