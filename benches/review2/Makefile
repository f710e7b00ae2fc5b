# Decks of the review of the changed plan

DECKS := icg_sweep_start latch_window_kit latch_window_split race_timing race_timing_lumped
LOGS := ../../build/review2

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all clean

all: $(DECKS:%=$(LOGS)/%.log)

# copy the kit's dlclkp_1 into the build tree under a new name, with a capacitor on each local clock node
$(LOGS)/icg_late_close.sp: $(KIT_SPICE)
	@mkdir -p $(LOGS)
	@awk '/^\.subckt sky130_fd_sc_hd__dlclkp_1 /,/^\.ends/' $< \
	  | sed -e '1s/sky130_fd_sc_hd__dlclkp_1/icg_late_close/' -e '1s/$$/ cslow=4f/' \
	  | sed -e '$$i cslow1 a_27_47# VGND {cslow}' -e '$$i cslow2 a_193_47# VGND {cslow}' > $@
	@grep -q cslow2 $@ || { echo "dlclkp_1 not found in $<"; rm -f $@; exit 1; }

# run each deck here so that ngspice reads .spiceinit, then print its figures
$(LOGS)/%.log: %.sp kit_cells.sp .spiceinit $(LOGS)/icg_late_close.sp
	@echo "running $<"
	@ngspice -b $< > $@ 2>&1
	@grep -E '^[a-z0-9_]+ = ' $@ | sed 's/^/  /'

clean:
	rm -rf $(LOGS)
