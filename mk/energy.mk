# ----------------------------------------------------------------------------
# energy.mk : deck and driver of the energy run
# ----------------------------------------------------------------------------

.PHONY: energy

energy: benches/energy.sp build/tb/tg_energy_driver.vvp

benches/energy.sp: scripts/gen_energy_bench.py scripts/gen_macro.py
	$(PYTHON) $< $@

build/tb/tg_energy_driver.vvp: tb/tg_energy_driver.v
	mkdir -p $(@D)
	$(IVERILOG) -g2005 -o $@ $<
