CONFIG := signoff/labile_tile.toml
SIM := signoff sim $(CONFIG)

.PHONY: all typ test unit signoff pending clean

all: typ

# the converter at typical in both ranges: vout, ripple and efficiency
typ:
	$(SIM) convert --corner typ --at high_range=0,1
	$(SIM) ripple --corner typ --at high_range=0,1
	$(SIM) efficiency --corner typ --at high_range=0,1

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
