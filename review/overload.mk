# OVERLOAD RECOVERY
# A 0 dBm RF burst of 100 ns, then -30 dBm, in each gain step at the three corners, with the
# drawn cells from their extraction. The bench is no row of the sign-off configuration, so the
# runs use a configuration that includes it and adds the bench. The record starts with that
# configuration and ends with a sentence for each run on whether the gain came back within 1 dB
# of its final value in time. OVERLOAD_FLAGS=--schematic runs the schematics into a set of their own.
OVERLOAD_CORNERS := $(ALL_CORNERS)
OVERLOAD_FLAGS :=
OVERLOAD_LIMIT_NS := 200

overload_config := build/review/overload.toml
overload_set := build/review/overload$(if $(findstring --schematic,$(OVERLOAD_FLAGS)),_schematic)
overload_runs := $(foreach corner,$(OVERLOAD_CORNERS),$(foreach step,main low,$(overload_set)/$(corner).$(step).txt))

overload: runs/overload.txt

$(overload_config): $(CONFIG) review/overload.mk
	@mkdir -p $(@D)
	printf '%s\n' 'include = "$(CONFIG)"' 'name = "tomix_overload"' '' '[[bench]]' 'name = "overload"' \
		'deck = "review/overload.sp"' 'post = "python3 -m tomix.post overload"' > $@

# One run per corner and step, $(overload_set)/CORNER.STEP.txt
overload_corner = $(basename $*)
overload_gain = $(if $(filter .low,$(suffix $*)),1,0)
overload_command = $(SIGNOFF) sim $(overload_config) overload --corner $(overload_corner) --at low_gain=$(overload_gain) --samples 0 $(OVERLOAD_FLAGS)

$(overload_set)/%.txt: $(overload_config) review/overload.sp benches/*.inc circuits/*.spice tomix/*.py $(wildcard build/gds/*.gds)
	@mkdir -p $(@D)
	$(overload_command) --out $(basename $@) > $@.log 2>&1 || true
	echo '$$ $(overload_command)' > $@.tmp
	grep -E "^overload $(overload_corner) low_gain=[0-9.]+: .*recovery_ns=" $@.log >> $@.tmp || { cat $@.log; exit 1; }
	mv $@.tmp $@

# The main step runs at low_gain=0 and the low-gain step at low_gain=1.
runs/overload.txt: $(overload_config) $(overload_runs)
	@mkdir -p runs
	{ echo '$$ cat $(overload_config)'; cat $(overload_config); cat $(overload_runs); } > $@.tmp
	awk -v limit=$(OVERLOAD_LIMIT_NS) '/^overload / { \
		step = ($$3 ~ /^low_gain=0/) ? "main step" : "low-gain step"; \
		match($$0, /recovery_ns=[0-9.e+-]+/); ns = substr($$0, RSTART + 12, RLENGTH - 12) + 0; \
		if (ns <= limit) printf "%s at %s: the gain is back within 1 dB of its final value %g ns after the burst\n", step, $$2, ns; \
		else printf "%s at %s: the gain does not come back within 1 dB of its final value in the %d ns after the burst\n", step, $$2, limit }' \
		$(overload_runs) >> $@.tmp
	mv $@.tmp $@
	@cat $@
