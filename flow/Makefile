SIGWREN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
WORK ?= $(SIGWREN_ROOT)/build/flow
NUM_CORES ?= 2
ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(SIGWREN_ROOT)/flow/config.mk WORK_HOME=$(WORK) \
	SIGWREN_ROOT=$(SIGWREN_ROOT) NUM_CORES=$(NUM_CORES)

.PHONY: all timing_slow timing_fast power_typical image clean

all:
	$(ORFS) finish

# one corner at a time on the routed block
timing_slow timing_fast: timing_%:
	SIGWREN_CORNER=$* $(ORFS) run RUN_SCRIPT=$(SIGWREN_ROOT)/flow/timing.tcl RUN_LOG_NAME_STEM=timing_$*

# power of the routed block at the typical corner
power_typical: power_%:
	SIGWREN_CORNER=$* $(ORFS) run RUN_SCRIPT=$(SIGWREN_ROOT)/flow/power.tcl RUN_LOG_NAME_STEM=power_$*

# doc/plots/logic_routed.png from the last run
image:
	rm -f $(WORK)/logic_routed.png
	SIGWREN_IMAGE=$(WORK)/logic_routed.png QT_QPA_PLATFORM=offscreen \
		$(ORFS) run RUN_SCRIPT=$(SIGWREN_ROOT)/flow/image.tcl RUN_LOG_NAME_STEM=image
	python3 $(SIGWREN_ROOT)/flow/image.py $(WORK)/logic_routed.png $(SIGWREN_ROOT)/doc/plots/logic_routed.png

clean:
	rm -rf $(WORK)
