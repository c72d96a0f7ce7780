# kobnc

SIGNOFF ?= signoff
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all top a3 twotone twotone-mismatch trim trim-corners crossings layout layout-png test signoff check clean

# whole circuit at tt
all: top

top:
	$(SIGNOFF) sim signoff/kobnc.toml top --corner tt

# third-order coefficient against the code at tt, outside CI
a3:
	$(SIGNOFF) sim signoff/kobnc.toml a3 --corner tt

# two-tone IIP3, post-distortion off and at the held code, at every corner
twotone:
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/kobnc.toml twotone --corner $$corner || exit 1; \
	done

# the same at tt over 10 mismatch samples, outside CI
twotone-mismatch:
	$(SIGNOFF) sim signoff/kobnc.toml twotone --corner tt --samples 10

# trim the V_pd code at tt by the two-tone IIP3 of every code; writes bench/trim_code.spice
trim:
	$(SIGNOFF) sim signoff/kobnc.toml trim --corner tt

# the same sweep of every code at the other corners, to see where their best codes lie
trim-corners:
	@for corner in $(filter-out tt,$(CORNERS)); do \
		$(SIGNOFF) sim signoff/kobnc.toml trim --corner $$corner || exit 1; \
	done

# every bench at the crossings of the specification's ranges, outside CI
crossings:
	@for bench in ac noise psr buffer_off twotone top; do \
		$(SIGNOFF) sim bench/crossings.toml $$bench || exit 1; \
	done

# core layout from its Magic script; writes build/layout/kobnc_core.gds
layout:
	rm -f build/layout/kobnc_core.gds
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc layout/kobnc_core.tcl </dev/null
	test -s build/layout/kobnc_core.gds

# picture of the core layout, doc/kobnc_core_layout.png
layout-png: layout
	$${PYTHON_EXE:-python3} layout/render.py

# measurement tests
test:
	tclsh tests/run_tests.tcl

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test layout signoff

clean:
	rm -rf build
