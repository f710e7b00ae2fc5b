# Probe decks: the second review, dbfa_1, the latches and the clock gate

DECKS := latch_q_feedback latch_split_feedback latch_opening_edge
LOGS := ../../build/probes
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

# process, temperature and supply of each corner
CORNERS := tt_027C_1v80 ss_125C_1v60 ff_n40C_1v95
tt_027C_1v80 := tt 27 1.80
ss_125C_1v60 := ss 125 1.60
ff_n40C_1v95 := ff -40 1.95

CARRY_FIGURES := supply_v dbfa_cout_high_v dbfa_cout_low_v kit_cout_high_v kit_cout_low_v \
	dbfa_propagates kit_propagates dbfa_stage_rise_ps dbfa_stage_fall_ps \
	kit_two_stages_rise_ps kit_two_stages_fall_ps kit_stage3_rise_ps kit_stage3_fall_ps \
	kit_stage4_rise_ps kit_stage4_fall_ps kit_stage3_input_slew_rise_ps \
	kit_stage3_input_slew_fall_ps ratio_rise ratio_fall worse_ratio

.PHONY: all dbfa_carry dbfa_leak dbfa_carry_extracted dbfa_leak_extracted clean

all: $(DECKS:%=$(LOGS)/%.log)

dbfa_carry: $(CORNERS:%=$(LOGS)/dbfa_carry_%.log)

dbfa_leak: $(CORNERS:%=$(LOGS)/dbfa_leak_%.log)

# the same probes on Magic's extraction of dbfa_1 and of the kit's fa_1
EXTRACTED := ../../build/extracted
dbfa_carry_extracted: $(CORNERS:%=$(LOGS)/extracted/dbfa_carry_%.log)
dbfa_leak_extracted: $(CORNERS:%=$(LOGS)/extracted/dbfa_leak_%.log)

$(LOGS)/latch_q_feedback.log $(LOGS)/latch_split_feedback.log: setup_bench.inc

# run each deck here so that ngspice reads .spiceinit, then print its figures
$(LOGS)/%.log: %.sp latches.sp .spiceinit
	@mkdir -p $(LOGS)
	@echo "running $<"
	@ngspice -b $< > $@ 2>&1
	@grep -E '^[a-z0-9_]+ = ' $@ | sed 's/^/  /'

# write the CDL's devices as subcircuit calls, which the kit's models need
$(LOGS)/dbfa_1.cir: ../../schematics/dbfa_1.cdl
	@mkdir -p $(LOGS)
	sed -e 's/^M/X/' $< > $@

.SECONDARY: $(LOGS)/dbfa_1.cir $(CORNERS:%=$(LOGS)/dbfa_carry_%.sp) $(CORNERS:%=$(LOGS)/dbfa_leak_%.sp) \
	$(CORNERS:%=$(LOGS)/extracted/dbfa_carry_%.sp) $(CORNERS:%=$(LOGS)/extracted/dbfa_leak_%.sp)

# write one corner's deck from a template, with the corner named by the stem
define corner_deck
	$(if $($*),,$(error no corner named $*))
	@mkdir -p $(LOGS)
	sed -e 's/@process@/$(word 1,$($*))/g' -e 's/@temp@/$(word 2,$($*))/g' \
		-e 's/@vdd@/$(word 3,$($*))/g' -e 's/@cell@/$(1)/g' -e 's/@open@/$($(1)_open)/g' $< > $@
endef

$(LOGS)/dbfa_carry_%.sp: dbfa_carry.sp
	$(corner_deck)

# Keep a failed run's output in the .part file. An error, a figure that is
# missing or not a number, or a failed check (name=value) fails the run.
define probe_run
	echo "running $(notdir $<)"
	start=$$(date +%s); \
	ngspice -b $< > $@.part 2>&1 || { echo "ngspice failed for $(notdir $<), see $@.part" >&2; exit 1; }; \
	echo "run_time_s = $$(( $$(date +%s) - start ))" >> $@.part
	! grep -qi error $@.part || { echo "$(notdir $<): errors in $@.part" >&2; exit 1; }
	for name in $(1); do \
		grep -Eq "^$$name = -?[0-9.]+([eE][-+]?[0-9]+)?$$" $@.part || \
			{ echo "$(notdir $<): no figure $$name in $@.part" >&2; exit 1; }; \
	done
	for check in $(2); do \
		grep -q "^$${check%%=*} = $${check#*=}$$" $@.part || \
			{ echo "$(notdir $<): $${check%%=*} is not $${check#*=} in $@.part" >&2; exit 1; }; \
	done
	mv $@.part $@
	grep -E '^[a-z0-9_]+ = ' $@ | sed 's/^/  $(notdir $(basename $@)): /'
endef

$(LOGS)/dbfa_carry_%.log: $(LOGS)/dbfa_carry_%.sp $(LOGS)/dbfa_1.cir .spiceinit
	@$(call probe_run,$(CARRY_FIGURES),dbfa_propagates=1 kit_propagates=1)

$(LOGS)/dbfa_leak_%.sp: dbfa_leak.sp
	$(corner_deck)

# A log with an error, fewer than 32 states or a missing figure fails the corner.
define leak_run
	echo "running $(notdir $<)"
	ngspice -b $< > $@.part 2>&1 || { echo "ngspice failed at $*, see $@.part" >&2; exit 1; }
	! grep -qi error $@.part || { echo "$*: errors in $@.part" >&2; exit 1; }
	test "$$(grep -c '^state [0-9]* dbfa_pa' $@.part)" = 32 || { echo "$*: not 32 states in $@.part" >&2; exit 1; }
	for name in dbfa_mean_pa kit_two_mean_pa leakage_ratio; do \
		grep -Eq "^$$name = -?[0-9.]+([eE][-+]?[0-9]+)?$$" $@.part || \
			{ echo "$*: no figure $$name in $@.part" >&2; exit 1; }; \
	done
	mv $@.part $@
	grep -E '^[a-z0-9_]+ = ' $@ | sed 's/^/  $*: /'
endef

$(LOGS)/dbfa_leak_%.log: $(LOGS)/dbfa_leak_%.sp $(LOGS)/dbfa_1.cir .spiceinit
	@$(leak_run)

# include the extracted cells in place of the CDL and the kit's netlist
$(LOGS)/extracted/%.sp: $(LOGS)/%.sp $(EXTRACTED)/dbfa_1.spice $(EXTRACTED)/sky130_fd_sc_hd__fa_1.spice
	@mkdir -p $(LOGS)/extracted
	sed -e 's#^\.include dbfa_1\.cir#.include ../../extracted/dbfa_1.spice#' \
		-e 's#^\.include .*/sky130_fd_sc_hd\.spice#.include ../../extracted/sky130_fd_sc_hd__fa_1.spice#' $< > $@
	@grep -q 'extracted/dbfa_1.spice' $@ && grep -q 'extracted/sky130_fd_sc_hd__fa_1.spice' $@ || \
		{ echo "$@ does not include both extracted cells" >&2; rm -f $@; exit 1; }
	@grep -q '^R' $(EXTRACTED)/sky130_fd_sc_hd__fa_1.spice || \
		{ echo "$(EXTRACTED)/sky130_fd_sc_hd__fa_1.spice holds no resistor: extract it through signoff/kit.toml" >&2; \
		rm -f $@; exit 1; }

$(EXTRACTED)/dbfa_1.spice:
	@echo "no $@: run make in the project's root first" >&2; exit 1

$(EXTRACTED)/sky130_fd_sc_hd__fa_1.spice:
	cd ../.. && signoff extract signoff/kit.toml sky130_fd_sc_hd__fa_1

$(LOGS)/extracted/dbfa_carry_%.log: $(LOGS)/extracted/dbfa_carry_%.sp .spiceinit
	@$(call probe_run,$(CARRY_FIGURES),dbfa_propagates=1 kit_propagates=1)

$(LOGS)/extracted/dbfa_leak_%.log: $(LOGS)/extracted/dbfa_leak_%.sp .spiceinit
	@$(leak_run)

# latch probes, each latch against the kit's latch of the same name
LATCHES := dlxtp_1 dlxtn_1
WRITE_CORNERS := ss_125C_1v60 ff_n40C_1v95

# level of the clock pin that makes each latch transparent
dlxtp_1_open := 1
dlxtn_1_open := 0

LATCH_WINDOW_FIGURES := supply_v resolution_ps aborted_runs c2q_ratio window_ratio \
	$(foreach side,own kit,$(side)_c2q_ps $(side)_window_ps \
		$(foreach edge,rise fall,$(side)_c2q_q_$(edge)_ps $(side)_d_to_q_d_$(edge)_ps \
			$(side)_setup_d_$(edge)_ps $(side)_hold_d_$(edge)_ps $(side)_window_d_$(edge)_ps \
			$(side)_stored_50ff_d_$(edge)))
LATCH_WINDOW_CHECKS := aborted_runs=0 own_stored_50ff_d_rise=1 own_stored_50ff_d_fall=1
LATCH_WRITE_FIGURES := supply_v finished write_1_ps write_0_ps q_after_write_1_v q_after_write_0_v \
	written_1 written_0 s_drift_holding_0_mv q_drift_holding_0_mv s_drift_holding_1_mv \
	q_drift_holding_1_mv held_0 held_1
LATCH_WRITE_CHECKS := finished=1 written_1=1 written_0=1 held_0=1 held_1=1

.PHONY: latch_window latch_write

latch_window: $(foreach latch,$(LATCHES),$(CORNERS:%=$(LOGS)/latch_window_$(latch)_%.log))

latch_write: $(foreach latch,$(LATCHES),$(WRITE_CORNERS:%=$(LOGS)/latch_write_$(latch)_%.log))

# write the latches' devices as subcircuit calls
$(LATCHES:%=$(LOGS)/%.cir): $(LOGS)/%.cir: ../../schematics/%.cdl
	@mkdir -p $(LOGS)
	sed -e 's/^M/X/' $< > $@

.SECONDARY: $(LATCHES:%=$(LOGS)/%.cir) \
	$(foreach latch,$(LATCHES),$(CORNERS:%=$(LOGS)/latch_window_$(latch)_%.sp) \
		$(WRITE_CORNERS:%=$(LOGS)/latch_write_$(latch)_%.sp))



$(LOGS)/latch_window_dlxtp_1_%.sp: latch_window.sp
	$(call corner_deck,dlxtp_1)

$(LOGS)/latch_window_dlxtn_1_%.sp: latch_window.sp
	$(call corner_deck,dlxtn_1)

$(LOGS)/latch_write_dlxtp_1_%.sp: latch_write.sp
	$(call corner_deck,dlxtp_1)

$(LOGS)/latch_write_dlxtn_1_%.sp: latch_write.sp
	$(call corner_deck,dlxtn_1)



$(LOGS)/latch_window_%.log: $(LOGS)/latch_window_%.sp $(LATCHES:%=$(LOGS)/%.cir) .spiceinit
	@$(call probe_run,$(LATCH_WINDOW_FIGURES),$(LATCH_WINDOW_CHECKS))

$(LOGS)/latch_write_%.log: $(LOGS)/latch_write_%.sp $(LATCHES:%=$(LOGS)/%.cir) .spiceinit
	@$(call probe_run,$(LATCH_WRITE_FIGURES),$(LATCH_WRITE_CHECKS))

clean:
	rm -rf $(LOGS)

# icg_1 against the kit's dlclkp_1
include icg_probe.mk

# the probes' clock-to-Q and CLK-to-GCLK figures at tt against a deck written apart from them
TT := tt_027C_1v80
SECOND_PAIRS := $(foreach latch,dlxtp dlxtn,$(foreach side,own kit,$(foreach edge,rise fall,\
	$(LOGS)/latch_window_$(latch)_1_$(TT).log:$(side)_c2q_q_$(edge)_ps=$(latch)_$(side)_$(edge)_ps))) \
	$(foreach side,own kit,$(foreach edge,rise fall,$(LOGS)/icg_delay_$(TT).log:$(side)_$(edge)_ps=icg_$(side)_$(edge)_ps))

.PHONY: second_tt

second_tt: $(LOGS)/second_tt.log $(LOGS)/latch_window_dlxtp_1_$(TT).log $(LOGS)/latch_window_dlxtn_1_$(TT).log \
		$(LOGS)/icg_delay_$(TT).log
	PYTHONPATH=../.. python3 -m monopitch.study.second $< $(SECOND_PAIRS)

$(LOGS)/second_tt.log: second_tt.sp $(LATCHES:%=$(LOGS)/%.cir) $(LOGS)/icg_1.cir .spiceinit
	@$(call probe_run,$(foreach name,dlxtp_own dlxtp_kit dlxtn_own dlxtn_kit icg_own icg_kit,$(name)_rise_ps $(name)_fall_ps))
