# Clock gate probe of icg_1 against the kit's dlclkp_1, included by the Makefile

ICG_CELL_FIGURES := rise_ps fall_ps worse_ps peak_gate_low_v peak_gate_high_v \
	low_after_gate_fall_with_clk_high_v peak_next_cycle_after_fall_v \
	peak_after_gate_rise_with_clk_high_v peak_next_cycle_after_rise_v functional \
	hold_gate_rise_ps hold_gate_fall_ps
ICG_FIGURES := supply_v $(addprefix own_,$(ICG_CELL_FIGURES)) $(addprefix kit_,$(ICG_CELL_FIGURES)) \
	ratio_rise ratio_fall worse_ratio hold_bounds_ok

.PHONY: icg_delay

icg_delay: $(CORNERS:%=$(LOGS)/icg_delay_%.log)

# write the CDL's devices as subcircuit calls, which the kit's models need
$(LOGS)/icg_1.cir: ../../schematics/icg_1.cdl
	@mkdir -p $(LOGS)
	sed -e 's/^M/X/' $< > $@

$(LOGS)/icg_delay_%.sp: icg_delay.sp
	$(corner_deck)

.SECONDARY: $(LOGS)/icg_1.cir $(CORNERS:%=$(LOGS)/icg_delay_%.sp)

# Run each deck here so that ngspice reads .spiceinit, and keep a failed run's
# output in the .part file. An error, a figure that is missing or not a number,
# a failed functional check or hold bounds that do not hold fail the corner.
$(LOGS)/icg_delay_%.log: $(LOGS)/icg_delay_%.sp $(LOGS)/icg_1.cir .spiceinit
	@echo "running $(notdir $<)"
	@start=$$(date +%s); \
	ngspice -b $< > $@.part 2>&1 || { echo "ngspice failed at $*, see $@.part" >&2; exit 1; }; \
	echo "run_time_s = $$(( $$(date +%s) - start ))" >> $@.part
	@! grep -qi error $@.part || { echo "$*: errors in $@.part" >&2; exit 1; }
	@for name in $(ICG_FIGURES); do \
		grep -Eq "^$$name = -?[0-9.]+([eE][-+]?[0-9]+)?$$" $@.part || \
			{ echo "$*: no figure $$name in $@.part" >&2; exit 1; }; \
	done
	@for name in own_functional kit_functional hold_bounds_ok; do \
		grep -q "^$$name = 1$$" $@.part || { echo "$*: $$name is not 1 in $@.part" >&2; exit 1; }; \
	done
	@mv $@.part $@
	@grep -E '^[a-z0-9_]+ = ' $@ | sed 's/^/  $*: /'
