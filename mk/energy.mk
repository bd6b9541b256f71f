# ----------------------------------------------------------------------------
# energy.mk : decks and drivers of the energy runs
# ----------------------------------------------------------------------------

.PHONY: energy

energy: benches/energy.sp benches/ctrl_energy.sp build/tb/tg_energy_cosim.vvp build/tb/tg_ctrl_energy_driver.vvp

benches/energy.sp: scripts/gen_energy_bench.py scripts/gen_macro.py
	$(PYTHON) $< $@

benches/ctrl_energy.sp: scripts/gen_ctrl_energy_bench.py scripts/gen_energy_bench.py scripts/gen_macro.py cells/tg_timing.sp
	$(PYTHON) $< $@

# The energy run of the macro holds the driver and the state logic in one
# image, as the function run does.
ENERGY_COSIM := tb/tg_energy_cosim.v tb/tg_energy_driver.v tb/tg_ctrl_cosim.v $(CTRL_BUILD)/tg_ctrl_syn.v

build/tb/tg_energy_cosim.vvp: $(ENERGY_COSIM) $(CTRL_CELLS)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tg_energy_cosim -o $@ $(ENERGY_COSIM) $(CTRL_CELLS)

# The controller's own run has no array, so its driver checks no DOUT.
build/tb/tg_ctrl_energy_driver.vvp: tb/tg_energy_driver.v
	mkdir -p $(@D)
	$(IVERILOG) -g2005 -Ptg_energy_driver.CHECK_DOUT=0 -o $@ $<
