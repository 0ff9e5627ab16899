# OVERLOAD RECOVERY
# A 0 dBm RF burst of 100 ns, then -30 dBm, in each gain step at the three corners, with the
# drawn cells from their extraction. The record ends with a sentence for each run on whether the
# gain came back within 1 dB of its final value in time.
OVERLOAD_LIMIT_NS := 200

overload: runs/overload.txt

runs/overload.txt: $(call set_runs,extracted,overload,$(ALL_CORNERS)) $(call set_runs,extracted_low,overload,$(ALL_CORNERS))
	$(collect)
	awk -v limit=$(OVERLOAD_LIMIT_NS) '/^overload / { \
		step = ($$3 ~ /^low_gain=1/) ? "low-gain step" : "main step"; corner = $$2; sub(/:$$/, "", corner); \
		match($$0, /recovery_ns=[0-9.e+-]+/); ns = substr($$0, RSTART + 12, RLENGTH - 12) + 0; \
		if (ns <= limit) printf "%s at %s: the gain is back within 1 dB of its final value %g ns after the burst\n", step, corner, ns; \
		else printf "%s at %s: the gain does not come back within 1 dB of its final value in the %d ns after the burst\n", step, corner, limit }' \
		$^ | tee -a $@
