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

# run each corner here so that ngspice reads .spiceinit
$(LOGS)/icg_delay_%.log: $(LOGS)/icg_delay_%.sp $(LOGS)/icg_1.cir .spiceinit
	@$(call probe_run,$(ICG_FIGURES),own_functional=1 kit_functional=1 hold_bounds_ok=1)
