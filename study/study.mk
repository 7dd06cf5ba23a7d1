# ==================================================================================================
# study.mk
# Charge injection, gm headroom, array current and supply runs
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
NETLISTS      ?= build/netlist
SIZING        ?= build/size/sizing.json
SPICEINIT     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
NGSPICE       ?= ngspice

CHARGE_DECKS    := charge_with_pmos charge_without_pmos
CORNERS         := tt ss ff
CHARGE_RUNS     := $(foreach deck,$(CHARGE_DECKS),$(foreach corner,$(CORNERS),$(deck)_$(corner))) \
                   $(foreach deck,$(CHARGE_DECKS),$(deck)_tt_vcm200)
HEADROOM_RUNS   := $(foreach corner,$(CORNERS),gm_headroom_$(corner))
ARRAY_RUNS      := $(foreach corner,$(CORNERS),array_current_$(corner))
SUPPLY_RUNS     := rx_supply_tt
RX_CELLS        := mixer_path rp_bank rx_i

# corner edits
set_model       = -e 's/^\.lib cornerMOSlv\.lib mos_tt$$/.lib cornerMOSlv.lib mos_$(1)/'
set_vdd         = -e 's/^\(\.param vdd  *=\) .*/\1 $(1)/'
set_temperature = -e 's/^\.temp .*/.temp $(1)/'
set_vcm         = -e 's/^\(\.param vcm  *=\) .*/\1 $(1)/'
set_design      = -e "s/^\(\.param unit_current  *=\) .*/\1 $$current/" -e "s/^\(\.param units  *=\) .*/\1 $$units/"

corner_tt  := $(call set_model,tt) $(call set_vdd,1.2)  $(call set_temperature,27)
corner_ss  := $(call set_model,ss) $(call set_vdd,1.08) $(call set_temperature,85)
corner_ff  := $(call set_model,ff) $(call set_vdd,1.32) $(call set_temperature,-40)

# --------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------

.PHONY: charge_study headroom_study array_study supply_study study_clean
.SECONDARY: $(foreach run,$(CHARGE_RUNS) $(HEADROOM_RUNS) $(ARRAY_RUNS) $(SUPPLY_RUNS),$(RUN_DIR)/$(run).sp)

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

$(addprefix $(RUN_DIR)/,$(addsuffix .spice,$(RX_CELLS))): $(RUN_DIR)/%.spice: $(NETLISTS)/%.spice | $(RUN_DIR)
	cp $< $@

# unit current and unit count of the sizing
$(RUN_DIR)/design.sh: $(SIZING) | $(RUN_DIR)
	current=$$(sed -n 's/^ *"unit_current_a": *\([^,]*\),*$$/\1/p' $<); \
	  outer=$$(sed -n 's/^ *"units_outer": *\([0-9]*\),*$$/\1/p' $<); \
	  centre=$$(sed -n 's/^ *"units_centre": *\([0-9]*\),*$$/\1/p' $<); \
	  test -n "$$current" -a -n "$$outer" -a -n "$$centre" || { echo "study: no unit current or counts in $<" >&2; exit 1; }; \
	  printf 'current=%s\nunits=%s\n' "$$current" "$$((2 * outer + centre))" > $@

# charge injection per corner
$(RUN_DIR)/charge_%_tt.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_tt) $< > $@

$(RUN_DIR)/charge_%_ss.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_ss) $< > $@

$(RUN_DIR)/charge_%_ff.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_ff) $< > $@

$(RUN_DIR)/charge_%_tt_vcm200.sp: $(STUDY_DIR)charge_%.sp | $(RUN_DIR)
	sed $(corner_tt) $(call set_vcm,0.2) $< > $@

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

# gm headroom and array current per corner, at the sizing's unit current
$(RUN_DIR)/gm_headroom_%.sp: $(STUDY_DIR)gm_headroom.sp $(RUN_DIR)/design.sh
	. $(RUN_DIR)/design.sh && sed $(corner_$*) $(set_design) $< > $@

$(RUN_DIR)/array_current_%.sp: $(STUDY_DIR)array_current.sp $(RUN_DIR)/design.sh
	. $(RUN_DIR)/design.sh && sed $(corner_$*) $(set_design) $< > $@

$(RUN_DIR)/rx_supply_tt.sp: $(STUDY_DIR)rx_supply.sp $(RUN_DIR)/design.sh
	. $(RUN_DIR)/design.sh && sed $(corner_tt) $(set_design) $< > $@

$(RUN_DIR)/gm_headroom_%.log: last_figure := input_margin_v
$(RUN_DIR)/gm_headroom_%.log: $(RUN_DIR)/gm_headroom_%.sp $(RUN_DIR)/.spiceinit $(RUN_DIR)/gm_unit.spice
	$(run_operating_point)

$(RUN_DIR)/array_current_%.log: last_figure := load_dummy_current_ua
$(RUN_DIR)/array_current_%.log: $(RUN_DIR)/array_current_%.sp $(RUN_DIR)/.spiceinit $(RUN_DIR)/hr_gm_array.spice
	$(run_operating_point)

$(RUN_DIR)/rx_supply_%.log: last_figure := output_current_ma
$(RUN_DIR)/rx_supply_%.log: $(RUN_DIR)/rx_supply_%.sp $(RUN_DIR)/.spiceinit $(RUN_DIR)/mixer_switch.spice \
                            $(RUN_DIR)/hr_gm_array.spice $(addprefix $(RUN_DIR)/,$(addsuffix .spice,$(RX_CELLS)))
	$(run_operating_point)

# The log is kept only when ngspice named no error and printed the deck's last figure.
define run_operating_point
cd $(RUN_DIR) && PDK=ihp-sg13g2 $(NGSPICE) -b $(notdir $<) > $(notdir $@).partial 2>&1 && \
  ! grep -qi 'error' $(notdir $@).partial && \
  grep -q '^$(last_figure) = ' $(notdir $@).partial && \
  mv $(notdir $@).partial $(notdir $@)
endef

# summaries
charge_study: $(RUN_DIR)/charge_summary.txt
	cat $<

headroom_study: $(RUN_DIR)/headroom_summary.txt
	cat $<

array_study: $(RUN_DIR)/array_summary.txt
	cat $<

supply_study: $(RUN_DIR)/supply_summary.txt
	cat $<

$(RUN_DIR)/charge_summary.txt: figures := bb_shift_mv|bb_shift_previous_mv|settle_change_pct|bb_pp_mv|run_seconds
$(RUN_DIR)/charge_summary.txt: $(foreach run,$(CHARGE_RUNS),$(RUN_DIR)/$(run).log)
	$(summarize)

$(RUN_DIR)/headroom_summary.txt: figures := vb_bias|unit_current_ua|tail_[a-z_]+|input_[a-z_]+
$(RUN_DIR)/headroom_summary.txt: $(foreach run,$(HEADROOM_RUNS),$(RUN_DIR)/$(run).log)
	$(summarize)

$(RUN_DIR)/array_summary.txt: figures := unit_current_ua|array_current_ma|unit_equivalents|load_dummy_current_ua
$(RUN_DIR)/array_summary.txt: $(foreach run,$(ARRAY_RUNS),$(RUN_DIR)/$(run).log)
	$(summarize)

$(RUN_DIR)/supply_summary.txt: figures := supply_current_ma|unit_equivalents|output_current_ma
$(RUN_DIR)/supply_summary.txt: $(foreach run,$(SUPPLY_RUNS),$(RUN_DIR)/$(run).log)
	$(summarize)

define summarize
for log in $^; do \
  echo "run = $$(basename $$log .log)"; \
  grep -E '^($(figures)) += ' $$log; \
  echo; \
done > $@
endef

study_clean:
	rm -f $(foreach run,$(CHARGE_RUNS) $(HEADROOM_RUNS) $(ARRAY_RUNS) $(SUPPLY_RUNS),$(RUN_DIR)/$(run).sp $(RUN_DIR)/$(run).log $(RUN_DIR)/$(run).log.partial) \
	      $(RUN_DIR)/design.sh $(RUN_DIR)/charge_summary.txt $(RUN_DIR)/headroom_summary.txt $(RUN_DIR)/array_summary.txt \
	      $(RUN_DIR)/supply_summary.txt
