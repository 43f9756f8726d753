CONFIG := signoff/labile_tile.toml
SIM := signoff sim $(CONFIG)

.PHONY: all typ typ-convert typ-ripple typ-efficiency light light-reg-typ light-reg-fast light-stability-typ light-stability-fast light-all crossed test unit signoff pending clean

all: typ

# the converter at typical in both ranges: vout, ripple and efficiency, five runs side by side
typ:
	$(MAKE) --no-print-directory --output-sync=target -j 3 typ-convert typ-ripple typ-efficiency

typ-convert:
	$(SIM) convert -j 2 --corner typ --at high_range=0,1 --out build/typ/convert
typ-ripple:
	$(SIM) ripple -j 2 --corner typ --at high_range=0,1 --out build/typ/ripple
typ-efficiency:
	$(SIM) efficiency -j 1 --corner typ --out build/typ/efficiency

# the light-load points that need more converter time than one signoff run allows, with
# span_us raised, the 1 ns step bound and every time-out forty times longer; hours of cpu
# each. light runs the points that show the loop at 1 uA (make -j4 light runs them side by
# side), light-all every corner and the mismatch samples
LIGHT := signoff sim signoff/light/labile_tile.toml --at tmax=1n
LIGHT_LOAD := --at load_ua=1 --at span_us=800
LIGHT_REG := reg --samples 0 $(LIGHT_LOAD)
LIGHT_STABILITY := stability --at load_ua=1 --at span_us=2000

light: light-reg-typ light-reg-fast light-stability-typ light-stability-fast

light-reg-typ:
	$(LIGHT) -j 2 $(LIGHT_REG) --corner typ --at high_range=0,1 --out build/light/reg_typ
light-reg-fast:
	$(LIGHT) -j 1 $(LIGHT_REG) --corner fast --at high_range=0 --out build/light/reg_fast
light-stability-typ:
	$(LIGHT) -j 2 $(LIGHT_STABILITY) --corner typ --at high_range=0,1 --out build/light/stability_typ
light-stability-fast:
	$(LIGHT) -j 1 $(LIGHT_STABILITY) --corner fast --at high_range=0 --out build/light/stability_fast

light-all:
	$(LIGHT) -j 4 $(LIGHT_REG) --out build/light/reg
	$(LIGHT) -j 4 reg --corner typ --samples 6 $(LIGHT_LOAD) --out build/light/reg_mismatch
	$(LIGHT) -j 4 $(LIGHT_STABILITY) --out build/light/stability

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
