# kobnc

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top test signoff check clean

# whole circuit at tt
all: top

top:
	$(SIGNOFF) sim signoff/kobnc.toml top --corner tt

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
