# Review runs, outside CI. Each writes runs/NAME.txt, which starts with the commands that made it.

REVIEW := review/review.toml
NGSPICE_ENV := SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice PDK=ihp-sg13g2
ALL_CORNERS := tt ss_cold ff_hot

REVIEW_RUNS := runs/headroom.txt runs/ct_step.txt runs/load_ac.txt runs/leakage.txt \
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

runs/headroom.txt: $(REVIEW) review/headroom.sp review/enabled.inc circuits/*.spice
	$(call review_bench,headroom,$(ALL_CORNERS))

runs/ct_step.txt: $(REVIEW) review/ct_step.sp circuits/*.spice
	$(call review_bench,ct_step,$(ALL_CORNERS))

runs/load_ac.txt: $(REVIEW) review/load_ac.sp circuits/*.spice
	$(call review_bench,load_ac,$(ALL_CORNERS))

runs/leakage.txt: $(REVIEW) review/leakage.sp circuits/*.spice
	$(call review_bench,leakage,ff_hot)

runs/op_start.txt: $(REVIEW) review/op_start.sp review/op_nodeset.sp review/enabled.inc circuits/*.spice
	$(call review_bench,op_start op_nodeset,$(ALL_CORNERS))

runs/wake_probe.txt: $(REVIEW) review/wake_probe.sp benches/drive.inc circuits/*.spice
	$(call review_bench,wake_probe,ss_cold)

runs/device_leakage.txt: tools/gmid.py
	@mkdir -p runs
	echo '$$ $(PYTHON) tools/gmid.py leakage' > $@.tmp
	$(PYTHON) tools/gmid.py leakage >> $@.tmp
	mv $@.tmp $@

# TWO-TONE FLOOR AND SLOPE
# Typical corner only, straight from the deck: one tone alone for the numerical floor, then two
# tones at -24 and -30 dBm each for the 3:1 slope.
runs/two_tone_floor.txt: benches/two_tone.sp circuits/*.spice tomix/*.py
	@mkdir -p runs build/review
	@rm -f $@.tmp
	@for case in floor:-24:0 tones:-24:1 tones:-30:1; do \
		name=$${case%%:*}; rest=$${case#*:}; power=$${rest%%:*}; second=$${rest#*:}; \
		folder=build/review/two_tone_$${name}_$${power#-}; mkdir -p $$folder; \
		sed -e "s/^.param ptone_dbm=.*/.param ptone_dbm=$$power/" \
		    -e "s/^vrfp2 rfsp2 rfsp sin(0 {vtone}/vrfp2 rfsp2 rfsp sin(0 {$$second*vtone}/" \
		    -e "s/^vrfn2 rfsn2 rfsn sin(0 {-vtone}/vrfn2 rfsn2 rfsn sin(0 {-$$second*vtone}/" \
		    -e "s#\.\./circuits/#$(CURDIR)/circuits/#" benches/two_tone.sp > $$folder/two_tone.sp; \
		echo "\$$ (cd $$folder && ngspice -b two_tone.sp) # ptone_dbm=$$power, second tone x$$second" >> $@.tmp; \
		(cd $$folder && $(NGSPICE_ENV) ngspice -b two_tone.sp > run.log 2>&1) || { tail $$folder/run.log; exit 1; }; \
		if [ $$second = 0 ]; then measure="floor"; else measure="two_tone --pin-dbm $$power"; fi; \
		echo "\$$ $(PYTHON) -m tomix.post $$measure --dir $$folder" >> $@.tmp; \
		$(PYTHON) -m tomix.post $$measure --dir $$folder >> $@.tmp || exit 1; \
	done
	@mv $@.tmp $@
	@cat $@
