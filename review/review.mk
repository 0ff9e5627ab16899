# Review runs, outside CI. Each writes runs/NAME.txt, which starts with the commands that made it.

REVIEW := review/review.toml
NGSPICE_ENV := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2
ALL_CORNERS := tt ss_cold ff_hot

REVIEW_RUNS := runs/op_probe.txt runs/ct_step.txt runs/load_ac.txt runs/leakage.txt \
	runs/op_start.txt runs/wake_probe.txt runs/two_tone_floor.txt runs/device_leakage.txt

review: $(REVIEW_RUNS)

# One review bench at the listed corners, one corner at a time (the runs share a folder).
define review_bench
	@mkdir -p runs
	@rm -f $@.tmp
	@for corner in $(2); do \
		for bench in $(1); do \
			echo "\$$ $(SIGNOFF) sim $(REVIEW) $$bench --corner $$corner --samples 0" >> $@.tmp; \
			$(SIGNOFF) sim $(REVIEW) $$bench --corner $$corner --samples 0 > $@.log 2>&1 || { cat $@.log; exit 1; }; \
			grep "^$$bench $$corner:" $@.log >> $@.tmp || { cat $@.log; exit 1; }; \
		done; \
	done
	@rm -f $@.log
	@mv $@.tmp $@
	@cat $@
endef

runs/op_probe.txt: $(REVIEW) review/op_probe.sp benches/enabled.inc circuits/*.spice
	$(call review_bench,op_probe,$(ALL_CORNERS))

runs/ct_step.txt: $(REVIEW) review/ct_step.sp circuits/*.spice
	$(call review_bench,ct_step,$(ALL_CORNERS))

runs/load_ac.txt: $(REVIEW) review/load_ac.sp circuits/*.spice
	$(call review_bench,load_ac,$(ALL_CORNERS))

runs/leakage.txt: $(REVIEW) review/leakage.sp circuits/*.spice
	$(call review_bench,leakage,ff_hot)

runs/op_start.txt: $(REVIEW) review/op_start.sp review/op_nodeset.sp benches/enabled.inc circuits/*.spice
	$(call review_bench,op_start op_nodeset,$(ALL_CORNERS))

runs/wake_probe.txt: $(REVIEW) review/wake_probe.sp benches/drive.inc benches/lo_load.inc circuits/*.spice
	$(call review_bench,wake_probe,ss_cold)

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
		if [ $$second = 0 ]; then measure="floor"; else measure="two_tone --pin-dbm $$power"; fi; \
		echo "\$$ $(PYTHON) -m tomix.post $$measure --dir $$folder" >> $@.tmp; \
		$(PYTHON) -m tomix.post $$measure --dir $$folder >> $@.tmp || exit 1; \
	done
	@mv $@.tmp $@
	@cat $@

# RECORDED BENCH RUNS
# One target per bench and corner, build/review/SET/BENCH.CORNER.txt, each with its own run
# folder, so make -j8 runs them side by side. SET picks the configuration and the flags.
# signoff sim exits non-zero where a row is missed at that corner, so the record keeps the
# figures and the missed rows, and only a run without its figure line stops the target.
build/review/crossings/%.txt: RUN_CONFIG := $(REVIEW)
build/review/crossings/%.txt: RUN_FLAGS := --samples 0
build/review/mismatch/%.txt: RUN_CONFIG := $(CONFIG)
build/review/mismatch/%.txt: RUN_FLAGS := --samples 8
build/review/schematic/%.txt: RUN_CONFIG := $(CONFIG)
build/review/schematic/%.txt: RUN_FLAGS := --schematic --samples 0
build/review/schematic_mismatch/%.txt: RUN_CONFIG := $(CONFIG)
build/review/schematic_mismatch/%.txt: RUN_FLAGS := --schematic --samples 8

run_bench = $(basename $(notdir $*))
run_corner = $(subst .,,$(suffix $*))
run_heading = $(run_bench) $(run_corner)$(if $(findstring --samples 8,$(RUN_FLAGS)), mismatch):

build/review/%.txt: $(CONFIG) $(REVIEW) benches/*.sp benches/*.inc review/*.sp circuits/*.spice tomix/*.py
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(RUN_CONFIG) $(run_bench) --corner $(run_corner) $(RUN_FLAGS) --out $(basename $@) > $@.log 2>&1 || true
	grep -E "^$(run_heading) [a-z_0-9]+=|^row .* missed" $@.log > $@ || { cat $@.log; exit 1; }

# Each record starts every run with the command that made it.
define collect
	@mkdir -p runs
	@rm -f $@.tmp
	@for run in $^; do \
		set=$$(basename $$(dirname $$run)); name=$$(basename $$run .txt); \
		case $$set in \
			crossings) flags="$(REVIEW) $${name%%.*} --corner $${name#*.} --samples 0";; \
			mismatch) flags="$(CONFIG) $${name%%.*} --corner $${name#*.} --samples 8";; \
			schematic) flags="$(CONFIG) $${name%%.*} --corner $${name#*.} --schematic --samples 0";; \
			schematic_mismatch) flags="$(CONFIG) $${name%%.*} --corner $${name#*.} --schematic --samples 8";; \
		esac; \
		echo "\$$ $(SIGNOFF) sim $$flags" >> $@.tmp; \
		cat $$run >> $@.tmp; \
	done
	@mv $@.tmp $@
	@cat $@
endef

# CROSSINGS
# Each block's shortest bench once at every crossing, as corners of the review configuration,
# with the whole-chain conversion beside them.
CROSSINGS := ss_hv_cold ss_lv_hot ff_lv_hot ff_hv_cold ss_lv_hot_bcs ff_lv_hot_wcs
CROSSING_BENCHES := start_up headroom gm_g quad_conv load_z load_ac power_down conversion

crossings: runs/crossings.txt

runs/crossings.txt: $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/review/crossings/$(bench).$(corner).txt))
	$(collect)

# MISMATCH
# Eight fixed-seed samples of conversion and headroom at the slow-cold and fast-hot corners, on
# the sign-off configuration, so the drawn cells are their extraction.
mismatch: runs/mismatch.txt

runs/mismatch.txt: $(foreach corner,ss_cold ff_hot,$(foreach bench,conversion headroom,build/review/mismatch/$(bench).$(corner).txt))
	$(collect)

# SCHEMATIC FIGURES
# The sign-off configuration's benches with every cell from its schematic, for the results
# table beside the extracted core.
schematic: runs/schematic.txt

runs/schematic.txt: $(foreach corner,tt ss_cold ff_hot,$(foreach bench,conversion wake_up start_up headroom,build/review/schematic/$(bench).$(corner).txt)) \
		build/review/schematic/two_tone.tt.txt build/review/schematic/power_down.ff_hot.txt \
		build/review/schematic_mismatch/conversion.tt.txt
	$(collect)
