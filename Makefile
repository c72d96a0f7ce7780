# kobnc

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top a3 test signoff check clean

# whole circuit at tt
all: top

top:
	$(SIGNOFF) sim signoff/kobnc.toml top --corner tt

# third-order coefficient against the code at tt, outside CI
a3:
	$(SIGNOFF) sim signoff/kobnc.toml a3 --corner tt

# measurement tests
test:
	tclsh tests/run_tests.tcl

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
