# ----------------------------------------------------------------------------
# flow.mk : controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------

FLOW_HOME  ?= /opt/orfs/flow
FLOW_BUILD := build/flow
FLOW_CORES ?= 2

.PHONY: flow ifreg-setup

# ----------------------------------------------------------------------------
# Flow and corner timing
# ----------------------------------------------------------------------------

# The flow runs from the kit's own folder with the design's config given to
# it. Its figure lines are the only output, and any failure or missing
# report ends the target with an error.
flow:
	FLOW_HOME=$(FLOW_HOME) $(PYTHON) scripts/flow.py --work $(abspath $(FLOW_BUILD)) --cores $(FLOW_CORES)

# ----------------------------------------------------------------------------
# Setup of the interface registers
# ----------------------------------------------------------------------------

# Run by hand when tg_ifreg changes: setup and hold at ss and hold at ff set
# the output delays in flow/tg_ctrl/constraint.sdc. Each corner takes about
# 7 to 13 minutes of CPU.
ifreg-setup:
	$(PYTHON) scripts/ifreg_setup.py --corner ss --out $(abspath build/ifreg_setup)
	$(PYTHON) scripts/ifreg_setup.py --corner ff --out $(abspath build/ifreg_setup)
