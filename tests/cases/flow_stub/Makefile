# Stand-in for the flow's makefile, failing on request

RESULTS_DIR = $(WORK_HOME)/results
LOG_DIR = $(WORK_HOME)/logs
SLOW_LIB_FILES = $(WORK_HOME)/slow.lib
FAST_LIB_FILES = $(WORK_HOME)/fast.lib
FINISH_STATUS ?= 0

print-%:
	@echo "$*: $($*)"

finish:
	@echo "Running floorplan.tcl, stage 2_1_floorplan"
	@exit $(FINISH_STATUS)
