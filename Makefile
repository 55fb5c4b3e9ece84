# Hybrid balanced LC VCO, SKY130
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all check unit test signoff run accuracy clean

all: check

# configurations and locked limits read cleanly
check:
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

unit:
	tclsh tests/trim.test
	tclsh tests/negres.test

signoff:
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: check unit signoff

# the LO bench at typical
run:
	signoff sim signoff/vco.toml lo --corner tt

# halving the step of one frequency point
accuracy:
	signoff sim signoff/vco.toml accuracy --corner tt

clean:
	rm -rf build spec
