# Review runs, outside CI. Each writes runs/NAME.txt, which starts with the commands that made it.

REVIEW := review/review.toml
NGSPICE_ENV := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2
ALL_CORNERS := tt ss_cold ff_hot

REVIEW_RUNS := runs/op_probe.txt runs/ct_step.txt runs/load_ac.txt runs/leakage.txt \
	runs/op_start.txt runs/wake_probe.txt runs/two_tone_floor.txt runs/device_leakage.txt \
	runs/vqg_loop.txt

review: $(REVIEW_RUNS)

# RECORDED BENCH RUNS
# One target per bench and corner, build/review/SET/BENCH.CORNER.txt, each with its own run
# folder, so make -j8 runs them side by side. SET picks the configuration and the flags, and
# each target starts with the command that made it, so a record is its targets in order.
# signoff sim exits non-zero where a row is missed at that corner, so the record keeps the
# figures and the missed rows, and only a run without its figure line stops the target.
build/review/review/%.txt: RUN_CONFIG := $(REVIEW)
build/review/review/%.txt: RUN_FLAGS := --samples 0
build/review/crossings/%.txt: RUN_CONFIG := review/extracted.toml
build/review/crossings/%.txt: RUN_FLAGS := --samples 0
build/review/mismatch/%.txt: RUN_CONFIG := $(CONFIG)
build/review/mismatch/%.txt: RUN_FLAGS := --samples 8
build/review/schematic/%.txt: RUN_CONFIG := $(CONFIG)
build/review/schematic/%.txt: RUN_FLAGS := --schematic --samples 0
build/review/schematic_mismatch/%.txt: RUN_CONFIG := $(CONFIG)
build/review/schematic_mismatch/%.txt: RUN_FLAGS := --schematic --samples 8
build/review/model/%.txt: RUN_CONFIG := $(CONFIG)
build/review/model/%.txt: RUN_FLAGS := --samples 0
build/review/extracted/%.txt: RUN_CONFIG := review/extracted.toml
build/review/extracted/%.txt: RUN_FLAGS := --samples 0
build/review/loop/%.txt: RUN_CONFIG := review/loop.toml
build/review/loop/%.txt: RUN_FLAGS := --samples 0

run_bench = $(basename $(notdir $*))
run_corner = $(subst .,,$(suffix $*))
run_command = $(SIGNOFF) sim $(RUN_CONFIG) $(run_bench) --corner $(run_corner) $(RUN_FLAGS)
run_heading = $(run_bench) $(run_corner)$(if $(findstring --samples 8,$(RUN_FLAGS)), mismatch):

build/review/%.txt: $(CONFIG) review/*.toml benches/*.sp benches/*.inc review/*.sp model/* circuits/*.spice tomix/*.py $(GDS_FILES) $(MERGED_FILES) | environment
	@mkdir -p $(@D)
	$(run_command) --out $(basename $@) > $@.log 2>&1 || true
	echo '$$ $(run_command)' > $@.tmp
	grep -E "^$(run_heading) [a-z_0-9]+=|^row .* missed" $@.log >> $@.tmp || { cat $@.log; exit 1; }
	mv $@.tmp $@

# Runs of one set, bench after bench within each corner
set_runs = $(foreach corner,$(3),$(foreach bench,$(2),build/review/$(1)/$(bench).$(corner).txt))

define collect
	@mkdir -p runs
	cat $^ > $@
	@cat $@
endef

# REVIEW DECKS
runs/op_probe.txt: $(call set_runs,review,op_probe,$(ALL_CORNERS))
	$(collect)

runs/ct_step.txt: $(call set_runs,review,ct_step,$(ALL_CORNERS))
	$(collect)

runs/load_ac.txt: $(call set_runs,review,load_ac,$(ALL_CORNERS))
	$(collect)

runs/leakage.txt: $(call set_runs,review,leakage,ff_hot)
	$(collect)

runs/op_start.txt: $(call set_runs,review,op_start op_nodeset,$(ALL_CORNERS))
	$(collect)

runs/wake_probe.txt: $(call set_runs,review,wake_probe,ss_cold)
	$(collect)

# QUAD-GATE RAIL LOOP
# A copy of tomix_term opened at the gate of xm5, at the three corners and the hot low-supply
# crossings.
LOOP_CORNERS := $(ALL_CORNERS) tt_lv_hot ss_lv_hot ss_lv_hot_bcs ff_lv_hot ff_lv_hot_wcs

build/review/loop_cell/tomix_term.spice: circuits/tomix_term.spice
	@mkdir -p $(@D)
	sed 's/^xm5 VQG FA /vbreak FA FAG dc 0 ac 1\nxm5 VQG FAG /' $< > $@
	grep -q '^vbreak FA FAG' $@

$(call set_runs,loop,vqg_loop,$(LOOP_CORNERS)): build/review/loop_cell/tomix_term.spice

runs/vqg_loop.txt: $(call set_runs,loop,vqg_loop,$(LOOP_CORNERS))
	$(collect)

runs/device_leakage.txt: tools/gmid.py
	@mkdir -p runs
	echo '$$ $(PYTHON) tools/gmid.py leakage' > $@.tmp
	$(PYTHON) tools/gmid.py leakage >> $@.tmp
	mv $@.tmp $@

# TWO-TONE FLOOR AND SLOPE
# Typical corner only, straight from the deck: one tone alone for the numerical floor, then two
# tones at -24 and -30 dBm each for the 3:1 slope.
runs/two_tone_floor.txt: benches/two_tone.sp benches/lo_load.inc circuits/*.spice tomix/*.py
	@mkdir -p runs build/review
	@rm -f $@.tmp
	@for case in floor:-24:0 tones:-24:1 tones:-30:1; do \
		name=$${case%%:*}; rest=$${case#*:}; power=$${rest%%:*}; second=$${rest#*:}; \
		folder=build/review/two_tone_$${name}_$${power#-}; mkdir -p $$folder; \
		sed -e "s/^.param ptone_dbm=.*/.param ptone_dbm=$$power/" \
		    -e "s/^vrfp2 rfsp2 rfsp sin(0 {vtone}/vrfp2 rfsp2 rfsp sin(0 {$$second*vtone}/" \
		    -e "s/^vrfn2 rfsn2 rfsn sin(0 {-vtone}/vrfn2 rfsn2 rfsn sin(0 {-$$second*vtone}/" \
		    -e "s#\.\./circuits/#$(CURDIR)/circuits/#" \
		    -e "s#^.include lo_load.inc#.include $(CURDIR)/benches/lo_load.inc#" benches/two_tone.sp > $$folder/two_tone.sp; \
		echo "\$$ (cd $$folder && ngspice -b two_tone.sp) # ptone_dbm=$$power, second tone x$$second" >> $@.tmp; \
		(cd $$folder && $(NGSPICE_ENV) ngspice -b two_tone.sp > run.log 2>&1) || { tail $$folder/run.log; exit 1; }; \
		if [ $$second = 0 ]; then measure="floor"; else measure="two_tone"; fi; \
		echo "\$$ $(PYTHON) -m tomix.post $$measure --dir $$folder" >> $@.tmp; \
		$(PYTHON) -m tomix.post $$measure --dir $$folder >> $@.tmp || exit 1; \
	done
	@mv $@.tmp $@
	@cat $@

# CROSSINGS
# Each block's shortest bench once at every crossing, on every drawn cell's extraction,
# with the whole-chain conversion beside them.
CROSSINGS := ss_hv_cold ss_lv_hot ff_lv_hot ff_hv_cold ss_lv_hot_bcs ff_lv_hot_wcs
CROSSING_BENCHES := start_up headroom gm_g quad_conv load_z load_ac power_down conversion
# The gain step on the drawn blocks, at the same crossings and two of the hot low-supply ones
STEP_CROSSINGS := $(CROSSINGS) tt_lv_hot ff_lv_hot_bcs
# The conversion gain on the drawn blocks at the hot low-supply crossings and the skewed corners
SKEWED := sf_lv_hot_bcs sf_lv_hot_wcs fs_lv_hot_bcs fs_lv_hot_wcs
GAIN_CORNERS := tt_lv_hot ss_lv_hot ss_lv_hot_bcs ff_lv_hot_bcs ff_lv_hot_wcs $(SKEWED)

crossings: runs/crossings.txt

runs/crossings.txt: $(call set_runs,crossings,$(CROSSING_BENCHES),$(CROSSINGS)) \
		$(call set_runs,extracted,gain_step,$(STEP_CROSSINGS)) build/review/gain_corners.txt
	$(collect)

build/review/gain_corners.txt: $(call set_runs,extracted,conversion,$(GAIN_CORNERS))
	cat $^ > $@.tmp
	$(PYTHON) -m tomix.sweeps least conversion.cg_db $@.tmp >> $@.tmp
	mv $@.tmp $@

# MISMATCH
# Eight fixed-seed samples of conversion and headroom at the slow-cold and fast-hot corners, on
# the sign-off configuration, so the drawn cells are their extraction, and of headroom at the
# skewed processes at 1.08 V and 85 C with typical passives.
build/review/extracted_mismatch/%.txt: RUN_CONFIG := review/extracted.toml
build/review/extracted_mismatch/%.txt: RUN_FLAGS := --samples 8

mismatch: runs/mismatch.txt

runs/mismatch.txt: $(call set_runs,mismatch,conversion headroom,ss_cold ff_hot) \
		$(call set_runs,extracted_mismatch,headroom,sf_lv_hot fs_lv_hot)
	$(collect)

# SCHEMATIC FIGURES
# The sign-off configuration's benches with every cell from its schematic, for the results
# table beside the extracted blocks.
schematic: runs/schematic.txt

runs/schematic.txt: $(call set_runs,schematic,conversion wake_up start_up headroom gain_step,$(ALL_CORNERS)) \
		build/review/schematic/two_tone.tt.txt build/review/schematic/power_down.ff_hot.txt \
		build/review/schematic_mismatch/conversion.tt.txt
	$(collect)

# MODEL AGAINST THE TRANSISTORS
# The model bench beside the two-tone and a stepped power sweep of the extracted blocks, at the
# three corners, in each gain step. One model run prints both steps. In the low-gain step the
# two-tone runs at -18 dBm per tone, and both transistor runs print their settings before the
# colon, so those sets match on them. Each record ends with the comparison and the tolerance it
# is held to.
MODEL_TOLERANCE_DB := 1.0

model-records: runs/model_iip3.txt runs/model_p1db.txt runs/model_iip3_low.txt runs/model_p1db_low.txt

runs/model_iip3.txt: $(call set_runs,model,model two_tone,$(ALL_CORNERS))
	$(collect)
	$(PYTHON) -m tomix.sweeps compare --tolerance $(MODEL_TOLERANCE_DB) model.iip3_dbm two_tone.iip3_dbm $@ | tee -a $@

runs/model_p1db.txt: $(call set_runs,model,model,$(ALL_CORNERS)) $(call set_runs,extracted,compression,$(ALL_CORNERS))
	$(collect)
	$(PYTHON) -m tomix.sweeps compare --tolerance $(MODEL_TOLERANCE_DB) model.p1db_dbm compression.p1db_dbm $@ | tee -a $@

build/review/model_low/%.txt: RUN_CONFIG := $(CONFIG)
build/review/model_low/%.txt: RUN_FLAGS := --samples 0 --at low_gain=1 --at ptone_dbm=-18
build/review/model_low/%.txt: run_heading = $(run_bench) $(run_corner) low_gain=[^:]*:
build/review/extracted_low/%.txt: RUN_CONFIG := review/extracted.toml
build/review/extracted_low/%.txt: RUN_FLAGS := --samples 0 --at low_gain=1
build/review/extracted_low/%.txt: run_heading = $(run_bench) $(run_corner) low_gain=[^:]*:

runs/model_iip3_low.txt: $(call set_runs,model,model,$(ALL_CORNERS)) $(call set_runs,model_low,two_tone,$(ALL_CORNERS))
	$(collect)
	$(PYTHON) -m tomix.sweeps compare --tolerance $(MODEL_TOLERANCE_DB) model.iip3_low_dbm two_tone.iip3_dbm $@ | tee -a $@

runs/model_p1db_low.txt: $(call set_runs,model,model,$(ALL_CORNERS)) $(call set_runs,extracted_low,compression,$(ALL_CORNERS))
	$(collect)
	$(PYTHON) -m tomix.sweeps compare --tolerance $(MODEL_TOLERANCE_DB) model.p1db_low_dbm compression.p1db_dbm $@ | tee -a $@

# SHORT CONVERSION BENCH
# The conversion bench, which starts enabled and runs 70 ns, beside its earlier form, which raises
# EN at 5 ns and runs 300 ns, at each corner with the drawn blocks from their extraction. The LO
# feedthrough of the core without mismatch lies near -102 dBm, where the tail of the IF coupling
# still moves it by tenths of a dB, so it is held to 1 dB. The record ends with the verdict.
CONVERSION_GAIN_TOLERANCE_DB := 0.05
LO_FEEDTHROUGH_TOLERANCE_DB := 1.0
POWER_TOLERANCE_MW := 0.01

conversion-short: runs/conversion_short.txt

runs/conversion_short.txt: $(foreach corner,$(ALL_CORNERS),build/review/model/conversion.$(corner).txt \
		build/review/extracted/conversion_enable.$(corner).txt)
	$(collect)
	$(PYTHON) -m tomix.sweeps compare --tolerance $(CONVERSION_GAIN_TOLERANCE_DB) conversion.cg_db conversion_enable.cg_db $@ | tee -a $@
	$(PYTHON) -m tomix.sweeps compare --tolerance $(LO_FEEDTHROUGH_TOLERANCE_DB) conversion.lo_ft_dbm conversion_enable.lo_ft_dbm $@ | tee -a $@
	$(PYTHON) -m tomix.sweeps compare --tolerance $(POWER_TOLERANCE_MW) --unit mW conversion.power_mw conversion_enable.power_mw $@ | tee -a $@
	@if grep -q OUTSIDE $@; then \
		echo "result: FAIL, a figure differs by more than its tolerance at a corner" | tee -a $@; exit 1; \
	else \
		echo "result: PASS, every figure within its tolerance at the $(words $(ALL_CORNERS)) corners" | tee -a $@; \
	fi

# MODEL SWEEPS
# From the model bench at tt, and over temperature and supply at the typical process.
model_run = build/review/model/model.tt/spec/model/tt
TEMPERATURES := -40,-10,27,55,85
SUPPLIES := 1.08,1.2,1.32

sweeps: runs/blocker.txt runs/dynamic_range.txt runs/temperature.txt runs/gain_steps.txt

runs/blocker.txt runs/dynamic_range.txt: runs/%.txt: build/review/model/model.tt.txt
	@mkdir -p runs
	echo '$$ $(PYTHON) -m tomix.sweeps $* $(model_run) $@ doc/$*.png' > $@.tmp
	$(PYTHON) -m tomix.sweeps $* $(model_run) $@.sweep doc/$*.png
	cat $@.sweep >> $@.tmp && rm $@.sweep && mv $@.tmp $@

# The headroom bench runs over the same grid, since the margins are least at low supply and heat.
temperature_command = $(SIGNOFF) sim $(CONFIG) model headroom --corner tt --at temp=$(TEMPERATURES) --at vdd=$(SUPPLIES) --samples 0

runs/temperature.txt: $(CONFIG) model/* benches/headroom.sp circuits/*.spice tomix/*.py
	@mkdir -p runs
	$(temperature_command) --out build/review/temperature > build/review/temperature.log 2>&1 || true
	echo '$$ $(temperature_command)' > $@.tmp
	grep -E "^(model|headroom) tt temp=|^row .* missed" build/review/temperature.log >> $@.tmp || { tail build/review/temperature.log; exit 1; }
	echo '$$ $(PYTHON) -m tomix.sweeps temperature $@ doc/temperature.png build/review/temperature/spec/model/tt_*' >> $@.tmp
	$(PYTHON) -m tomix.sweeps temperature $@.sweep doc/temperature.png build/review/temperature/spec/model/tt_*; \
		status=$$?; cat $@.sweep >> $@.tmp && rm $@.sweep && mv $@.tmp $@ && exit $$status

# GAIN AGAINST INPUT POWER
# Both steps' stepped power sweeps on the extracted blocks at tt, the transistor runs of the model
# records
gain_steps_command = $(PYTHON) -m tomix.sweeps gain_steps --title "extracted blocks at tt" \
	build/review/extracted/compression.tt/spec/compression/tt \
	build/review/extracted_low/compression.tt/spec/compression/tt_low_gain_1.0

runs/gain_steps.txt: build/review/extracted/compression.tt.txt build/review/extracted_low/compression.tt.txt
	@mkdir -p runs
	echo '$$ $(gain_steps_command) $@ doc/gain_steps.png' > $@.tmp
	$(gain_steps_command) $@.sweep doc/gain_steps.png
	cat $@.sweep >> $@.tmp && rm $@.sweep && mv $@.tmp $@

# GAIN-STEP SWITCH
# The step at 2.4 GHz and the switch's share of the shunt with the drawn switch and with 80 and
# 180 um of extra fingers beside it, on the extracted blocks at the three corners.
build/review/step_sizing/%.txt: RUN_CONFIG := review/extracted.toml
build/review/step_sizing/%.txt: RUN_FLAGS := --samples 0 --at extra_fingers=0,16,36
build/review/step_sizing/%.txt: run_heading = $(run_bench) $(run_corner) extra_fingers=[^:]*:

step-sizing: runs/step_sizing.txt

runs/step_sizing.txt: $(call set_runs,step_sizing,step_sizing,$(ALL_CORNERS))
	$(collect)

# RELEASE RUNS
# signoff run --release on every configuration, each with its checks, failures, figures and
# verdict, then the main configuration's figures by corner.
CONFIGS := tomix_bias tomix_term tomix_gm tomix_quad tomix_load tomix_lobuf tomix_ifbuf tomix_crossings tomix_skew tomix

release: runs/release.txt

# It reads nothing that make tracks, so it always runs anew.
.PHONY: runs/release.txt

runs/release.txt: | $(GDS_FILES) $(MERGED_FILES)
	@mkdir -p runs build/release
	echo "Release runs of $$(date +%F) on commit $$(git rev-parse --short HEAD), one for each configuration. The lines are the" > $@.tmp
	echo "checks, failures, figures and verdict that each printed, from build/release/CONFIG.log." >> $@.tmp
	for config in $(CONFIGS); do \
		$(SIGNOFF) run signoff/$$config.toml --release -v > build/release/$$config.log 2>&1; \
		printf '\n$$ %s\n' "$(SIGNOFF) run signoff/$$config.toml --release -v" >> $@.tmp; \
		grep -E "^(PASS|FAIL|OPEN) |^        (fail|error) |^figures:|^SIGNOFF" build/release/$$config.log >> $@.tmp || exit 1; \
	done
	printf '\nFigures of signoff/tomix.toml by corner, from its spec/values.csv:\n' >> $@.tmp
	awk -F, 'NR>1 {printf "%s %s %s %s\n", $$1, $$2, $$3, $$4}' build/signoff/tomix/spec/values.csv >> $@.tmp
	mv $@.tmp $@
