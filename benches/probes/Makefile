# Probe decks for the second review

DECKS := latch_q_feedback latch_split_feedback latch_opening_edge
LOGS := ../../build/probes
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

.PHONY: all clean

all: $(DECKS:%=$(LOGS)/%.log)

$(LOGS)/latch_q_feedback.log $(LOGS)/latch_split_feedback.log: setup_bench.inc

# run each deck here so that ngspice reads .spiceinit, then print its figures
$(LOGS)/%.log: %.sp latches.sp .spiceinit
	@mkdir -p $(LOGS)
	@echo "running $<"
	@ngspice -b $< > $@ 2>&1
	@grep -E '^[a-z0-9_]+ = ' $@ | sed 's/^/  /'

clean:
	rm -rf $(LOGS)
