# ----------------------------------------------------------------------------
# ctrl.mk : controller synthesis, SPICE netlist and logic benches
# ----------------------------------------------------------------------------

YOSYS    ?= yosys
VVP      ?= vvp
PDK_ROOT ?= /opt/pdk

CTRL_BUILD := build/ctrl
CTRL_LOGIC := $(CTRL_BUILD)/logic
CTRL_KIT   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_CELLS := $(CTRL_LOGIC)/sg13g2_stdcell_sim.v $(CTRL_KIT)/verilog/sg13g2_udp.v
# Each bench runs on the RTL and on the gates. The figures are reported in
# the order of CTRL_RUNS, and the runs start in that of CTRL_SLOWEST: the
# bench of the controller before the reset bench, the gates before the RTL.
CTRL_BENCHES := tg_ctrl_tb tg_ctrl_reset_tb
CTRL_RUNS    := $(foreach bench,$(CTRL_BENCHES),$(bench)_rtl $(bench)_gates)
CTRL_SLOWEST := $(foreach bench,$(CTRL_BENCHES),$(bench)_gates $(bench)_rtl)

.PHONY: ctrl logic

# ----------------------------------------------------------------------------
# Synthesis and SPICE netlist
# ----------------------------------------------------------------------------

ctrl: $(CTRL_BUILD)/tg_ctrl.sp $(CTRL_BUILD)/tg_ctrl_syn.v

$(CTRL_BUILD)/tg_ctrl_syn.v $(CTRL_BUILD)/tg_ctrl_syn.json &: rtl/tg_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp CTRL_BUILD=$(CTRL_BUILD) $(YOSYS) -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_BUILD)/tg_ctrl.sp: $(CTRL_BUILD)/tg_ctrl_syn.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(CTRL_KIT)/spice/sg13g2_stdcell.spice $@

# ----------------------------------------------------------------------------
# Logic benches
# ----------------------------------------------------------------------------

# Icarus cannot parse the specify blocks of the kit's models, so the benches
# use a copy without them. Flop and latch outputs get 0.1 ns so that gated
# clocks see the old state, as the real cells do.
$(CTRL_LOGIC)/sg13g2_stdcell_sim.v: $(CTRL_KIT)/verilog/sg13g2_stdcell.v
	mkdir -p $(@D)
	sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' \
	    -e 's/buf (Q, int_fwire_IQ);/buf #0.1 (Q, int_fwire_IQ);/' $< > $@
	grep -q 'buf #0.1 (Q' $@

# The interface registers are transistors in the macro top, so the benches
# model them in tb/tg_ifreg_model.sv. The benches drive the controller through
# the macro's real-number model.
CTRL_IFREG := tb/tg_ifreg_model.sv model/tg_model.sv

# model, pins, clock and probes that the benches include from tb/
CTRL_TB_INCLUDES := tb/tg_tb_common.svh tb/tg_tb_probes.svh

$(CTRL_LOGIC)/%_rtl.vvp: tb/%.sv $(CTRL_TB_INCLUDES) rtl/tg_ctrl.sv $(CTRL_IFREG) $(CTRL_CELLS)
	$(IVERILOG) -g2012 -Itb -s $* -o $@ $< $(CTRL_IFREG) rtl/tg_ctrl.sv $(CTRL_CELLS)

$(CTRL_LOGIC)/%_gates.vvp: tb/%.sv $(CTRL_TB_INCLUDES) $(CTRL_BUILD)/tg_ctrl_syn.v $(CTRL_IFREG) $(CTRL_CELLS)
	$(IVERILOG) -g2012 -Itb -s $* -o $@ $< $(CTRL_IFREG) $(CTRL_BUILD)/tg_ctrl_syn.v $(CTRL_CELLS)

# Each run prints its figure lines, and the bench of the controller also the
# failures of the jitter, start-up and mode-change cases. The sums are printed
# last, and a missing line counts as a failed run. The runs go two at a time,
# longest first, because the model makes the bench of the controller slow.
LOGIC_JOBS ?= 2

logic: $(CTRL_RUNS:%=$(CTRL_LOGIC)/%.vvp)
	@printf '%s\n' $(CTRL_SLOWEST) \
	    | xargs -P $(LOGIC_JOBS) -I RUN sh -c '$(VVP) -n $(CTRL_LOGIC)/RUN.vvp > $(CTRL_LOGIC)/RUN.log 2>&1' || true
	@failures=0; unknown=0; jitter=0; start=0; mode=0; broken=0; \
	for run in $(CTRL_RUNS); do \
	    case $$run in *reset*) figures=unknown_outputs ;; *) figures="failures jitter_failures start_failures mode_change_failures" ;; esac; \
	    for figure in $$figures; do \
	        value=$$(sed -n "s/^$$figure = \([0-9][0-9]*\)$$/\1/p" $(CTRL_LOGIC)/$$run.log); \
	        if [ -z "$$value" ]; then \
	            echo "$$run: no $$figure line, see $(CTRL_LOGIC)/$$run.log"; broken=1; continue; \
	        fi; \
	        echo "$$run: $$value $$figure"; \
	        case $$figure in \
	            failures) failures=$$((failures + value)) ;; \
	            jitter_failures) jitter=$$((jitter + value)) ;; \
	            start_failures) start=$$((start + value)) ;; \
	            mode_change_failures) mode=$$((mode + value)) ;; \
	            *) unknown=$$((unknown + value)) ;; \
	        esac; \
	    done; \
	done; \
	if [ $$broken -ne 0 ]; then exit 1; fi; \
	echo "failures = $$failures"; \
	echo "unknown_outputs = $$unknown"; \
	echo "jitter_failures = $$jitter"; \
	echo "start_failures = $$start"; \
	echo "mode_change_failures = $$mode"
