# ==================================================================================================
# study.mk
# Charge injection, gm headroom and array current runs
# ==================================================================================================

# --------------------------------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------------------------------

ifndef STUDY_DIR
STUDY_DIR     := $(dir $(lastword $(MAKEFILE_LIST)))
endif
RUN_DIR       ?= build/study
MIXER_SWITCH  ?= build/netlist/mixer_switch.spice
GM_UNIT       ?= build/netlist/gm_unit.spice
GM_ARRAY      ?= build/netlist/hr_gm_array.spice
SIZING        ?= build/size/sizing.json
SPICEINIT     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
NGSPICE       ?= ngspice

CHARGE_DECKS    := charge_with_pmos charge_without_pmos
CHARGE_CORNERS  := tt ss ff
CHARGE_RUNS     := $(foreach deck,$(CHARGE_DECKS),$(foreach corner,$(CHARGE_CORNERS),$(deck)_$(corner))) \
                   $(foreach deck,$(CHARGE_DECKS),$(deck)_tt_vcm200)
HEADROOM_RUNS   := $(foreach corner,$(CHARGE_CORNERS),gm_headroom_$(corner))
ARRAY_RUNS      := $(foreach corner,$(CHARGE_CORNERS),array_current_$(corner))

# corner edits
set_model       = -e 's/^\.lib cornerMOSlv\.lib mos_tt$$/.lib cornerMOSlv.lib mos_$(1)/'
set_vdd         = -e 's/^\(\.param vdd  *=\) .*/\1 $(1)/'
set_temperature = -e 's/^\.temp .*/.temp $(1)/'
set_vcm         = -e 's/^\(\.param vcm  *=\) .*/\1 $(1)/'

corner_tt  := $(call set_model,tt) $(call set_vdd,1.2)  $(call set_temperature,27)
corner_ss  := $(call set_model,ss) $(call set_vdd,1.08) $(call set_temperature,85)
corner_ff  := $(call set_model,ff) $(call set_vdd,1.32) $(call set_temperature,-40)

# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------

.PHONY: charge_study headroom_study array_study charge_study_clean
.SECONDARY: $(foreach run,$(CHARGE_RUNS) $(HEADROOM_RUNS) $(ARRAY_RUNS),$(RUN_DIR)/$(run).sp)

charge_study: $(RUN_DIR)/charge_summary.txt
	cat $<

$(RUN_DIR):
	mkdir -p $@

$(RUN_DIR)/.spiceinit: | $(RUN_DIR)
	cp $(SPICEINIT) $@

$(RUN_DIR)/mixer_switch.spice: $(MIXER_SWITCH) | $(RUN_DIR)
	cp $< $@

$(RUN_DIR)/gm_unit.spice: $(GM_UNIT) | $(RUN_DIR)
	cp $< $@

$(RUN_DIR)/hr_gm_array.spice: $(GM_ARRAY) | $(RUN_DIR)
	cp $< $@

# per corner copies
$(RUN_DIR)/charge_%_tt.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_tt) $< > $@

$(RUN_DIR)/charge_%_ss.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_ss) $< > $@

$(RUN_DIR)/charge_%_ff.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_ff) $< > $@

$(RUN_DIR)/charge_%_tt_vcm200.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_tt) $(call set_vcm,0.2) $< > $@

# one ngspice run
# A run that stops early still prints zero averages, so the log is kept only when the
# transient was not aborted, the shift was printed and the last two windows agree within 1 %.
$(RUN_DIR)/charge_%.log: $(RUN_DIR)/charge_%.sp $(RUN_DIR)/.spiceinit $(RUN_DIR)/mixer_switch.spice
	cd $(RUN_DIR) && start=$$(date +%s.%N) && \
	  PDK=ihp-sg13g2 $(NGSPICE) -b charge_$*.sp > charge_$*.log.partial 2>&1 && \
	  ! grep -q 'simulation(s) aborted' charge_$*.log.partial && \
	  grep -q '^bb_shift_mv = ' charge_$*.log.partial && \
	  awk '/^settle_change_pct = / { settled = ($$3 < 1 && $$3 > -1) } END { exit !settled }' \
	    charge_$*.log.partial && \
	  awk -v start=$$start -v stop=$$(date +%s.%N) \
	    'BEGIN { printf "run_seconds = %.1f\n", stop - start }' >> charge_$*.log.partial && \
	  mv charge_$*.log.partial charge_$*.log

# gm headroom at each corner, at the sizer's unit current
$(RUN_DIR)/gm_headroom_%.sp: $(STUDY_DIR)gm_headroom.sp $(SIZING) | $(RUN_DIR)
	current=$$(sed -n 's/^ *"unit_current_a": *\([^,]*\),*$$/\1/p' $(SIZING)); \
	  test -n "$$current" || { echo "study: no unit_current_a in $(SIZING)" >&2; exit 1; }; \
	  sed $(corner_$*) -e "s/^\(\.param unit_current  *=\) .*/\1 $$current/" $< > $@

$(RUN_DIR)/gm_headroom_%.log: $(RUN_DIR)/gm_headroom_%.sp $(RUN_DIR)/.spiceinit $(RUN_DIR)/gm_unit.spice
	cd $(RUN_DIR) && PDK=ihp-sg13g2 $(NGSPICE) -b gm_headroom_$*.sp > gm_headroom_$*.log.partial 2>&1 && \
	  ! grep -qi 'error' gm_headroom_$*.log.partial && \
	  grep -q '^tail_margin_v = ' gm_headroom_$*.log.partial && \
	  grep -q '^input_margin_v = ' gm_headroom_$*.log.partial && \
	  mv gm_headroom_$*.log.partial gm_headroom_$*.log

headroom_study: $(RUN_DIR)/headroom_summary.txt
	cat $<

$(RUN_DIR)/headroom_summary.txt: $(foreach run,$(HEADROOM_RUNS),$(RUN_DIR)/$(run).log)
	for run in $(HEADROOM_RUNS); do \
	  echo "run = $$run"; \
	  grep -E '^(vb_bias|unit_current_ua|tail_[a-z_]+|input_[a-z_]+) *= ' $(RUN_DIR)/$$run.log; \
	  echo; \
	done > $@

# array current against one unit at each corner
$(RUN_DIR)/array_current_%.sp: $(STUDY_DIR)array_current.sp $(SIZING) | $(RUN_DIR)
	current=$$(sed -n 's/^ *"unit_current_a": *\([^,]*\),*$$/\1/p' $(SIZING)); \
	  outer=$$(sed -n 's/^ *"units_outer": *\([0-9]*\),*$$/\1/p' $(SIZING)); \
	  centre=$$(sed -n 's/^ *"units_centre": *\([0-9]*\),*$$/\1/p' $(SIZING)); \
	  test -n "$$current" -a -n "$$outer" -a -n "$$centre" || { echo "study: no unit current or counts in $(SIZING)" >&2; exit 1; }; \
	  sed $(corner_$*) -e "s/^\(\.param unit_current  *=\) .*/\1 $$current/" \
	    -e "s/^\(\.param units  *=\) .*/\1 $$((2 * outer + centre))/" $< > $@

$(RUN_DIR)/array_current_%.log: $(RUN_DIR)/array_current_%.sp $(RUN_DIR)/.spiceinit $(RUN_DIR)/gm_unit.spice $(RUN_DIR)/hr_gm_array.spice
	cd $(RUN_DIR) && PDK=ihp-sg13g2 $(NGSPICE) -b array_current_$*.sp > array_current_$*.log.partial 2>&1 && \
	  ! grep -qi 'error' array_current_$*.log.partial && \
	  grep -q '^dummy_current_ua = ' array_current_$*.log.partial && \
	  mv array_current_$*.log.partial array_current_$*.log

array_study: $(RUN_DIR)/array_summary.txt
	cat $<

$(RUN_DIR)/array_summary.txt: $(foreach run,$(ARRAY_RUNS),$(RUN_DIR)/$(run).log)
	for run in $(ARRAY_RUNS); do \
	  echo "run = $$run"; \
	  grep -E '^(unit_current_ua|array_current_ma|unit_equivalents|dummy_current_ua) = ' $(RUN_DIR)/$$run.log; \
	  echo; \
	done > $@

# summary
$(RUN_DIR)/charge_summary.txt: $(foreach run,$(CHARGE_RUNS),$(RUN_DIR)/$(run).log)
	for run in $(CHARGE_RUNS); do \
	  echo "run = $$run"; \
	  grep -E '^(bb_[a-z_]+|settle_change_pct|run_seconds) = ' $(RUN_DIR)/$$run.log; \
	  echo; \
	done > $@

charge_study_clean:
	rm -f $(foreach run,$(CHARGE_RUNS) $(HEADROOM_RUNS) $(ARRAY_RUNS),$(RUN_DIR)/$(run).sp $(RUN_DIR)/$(run).log $(RUN_DIR)/$(run).log.partial) \
	      $(RUN_DIR)/charge_summary.txt $(RUN_DIR)/headroom_summary.txt $(RUN_DIR)/array_summary.txt
