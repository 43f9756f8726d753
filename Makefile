CONFIG := signoff/labile_tile.toml
SIM := signoff sim $(CONFIG)

.PHONY: all typ light crossed test unit signoff pending clean

all: typ

# the converter at typical in both ranges: vout, ripple and efficiency
typ:
	$(SIM) convert --corner typ --at high_range=0,1
	$(SIM) ripple --corner typ --at high_range=0,1
	$(SIM) efficiency --corner typ

# the light-load points that need more converter time than one signoff run allows,
# with span_us raised and every time-out forty times longer; hours of cpu
LIGHT := signoff sim signoff/light/labile_tile.toml -j 4
light:
	$(LIGHT) reg --samples 0 --at load_ua=1 --at span_us=800 --out build/light/reg
	$(LIGHT) reg --corner typ --samples 6 --at load_ua=1 --at span_us=800 --out build/light/reg_mismatch
	$(LIGHT) stability --at load_ua=1 --at span_us=2000 --out build/light/stability

# convert and bias_start at the corners that cross the locked ones, about an hour of cpu
CROSSED := signoff sim signoff/crossed/labile_tile.toml -j 2 --corner slow_high_supply,fast_low_supply,slow_passives_opposite,fast_passives_opposite
crossed:
	$(CROSSED) bias_start --out build/crossed/bias_start; status=$$?; \
	$(CROSSED) convert --at high_range=0,1 --out build/crossed/convert || status=1; \
	exit $$status

unit:
	tclsh tests/post_test.tcl
	tclsh tests/stress_test.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
