CROSSING_COMMA   := ,
CROSSING_BUILD   := build/crossings
CROSSING_CONFIG  := $(CROSSING_BUILD)/crossings.toml
CROSSING_CORNERS := slow_high,fast_low,slow_bcs,fast_wcs
CROSSING_BENCHES := tuning detector dynrange stability offset_loops idle conversion
CROSSING_COUNT   := $(words $(subst $(CROSSING_COMMA), ,$(CROSSING_CORNERS)))
CROSSING_JOBS    ?= 2

.PHONY: crossings

# CROSSING CORNERS
# The HBT corner stays with the MOS process, because both are transistors.
define CROSSING_CORNERS_TOML
include = "$(CONFIG)"

[[corner]]
name = "slow_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "fast_wcs"
process = "ff"
vdd = 1.32
temp = 125
res = "wcs"
cap = "wcs"
hbt = "bcs"
endef
export CROSSING_CORNERS_TOML

$(CROSSING_CONFIG): $(CONFIG) benches/crossings.mk
	mkdir -p $(@D)
	printf '%s\n' "$$CROSSING_CORNERS_TOML" > $@
	signoff validate $@

# RUNS
# One bench at a time, two corners at once by default. A missed row is a result here and
# does not fail the target, but a corner that printed no figures does.
crossings: $(CROSSING_CONFIG)
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSING_CONFIG) $$bench --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) --samples 0 \
	        --out $(CROSSING_BUILD)/$$bench > $(CROSSING_BUILD)/$$bench.txt 2>&1; \
	    cat $(CROSSING_BUILD)/$$bench.txt; \
	    runs=$$(grep -cE "^$$bench [a-z_]+: [a-z0-9_]+=-?[0-9]" $(CROSSING_BUILD)/$$bench.txt); \
	    [ "$$runs" -eq $(CROSSING_COUNT) ] || status=1; \
	done; \
	exit $$status
