# kobnc

SIGNOFF ?= signoff
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS := build/layout/kobnc_core.gds

.PHONY: all top bias-loop model a3 twotone twotone-mismatch trim trim-corners crossings layout layout-png datasheet test signoff check clean

# whole circuit at tt
all: top

top: $(GDS)
	$(SIGNOFF) sim signoff/kobnc.toml top --corner tt

# the reference's loop broken at pgate, swept at every corner
bias-loop: $(GDS)
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/kobnc.toml bias_loop --corner $$corner || exit 1; \
	done

# third-order coefficient against the code at tt, outside CI
a3: $(GDS)
	$(SIGNOFF) sim signoff/kobnc.toml a3 --corner tt

# model fit and two-tone run at tt; copies the fit into model/kobnc_coefficients.svh
model: $(GDS)
	$(SIGNOFF) sim signoff/kobnc.toml model --corner tt
	cp build/signoff/kobnc.sim.model/spec/model/tt/kobnc_coefficients.svh model/kobnc_coefficients.svh

# two-tone IIP3, post-distortion off and at the held code, at every corner
twotone: $(GDS)
	@for corner in $(CORNERS); do \
		$(SIGNOFF) sim signoff/kobnc.toml twotone --corner $$corner || exit 1; \
	done

# the same at tt over 10 mismatch samples, outside CI
twotone-mismatch: $(GDS)
	$(SIGNOFF) sim signoff/kobnc.toml twotone --corner tt --samples 10

# trim the V_pd code at tt by the two-tone IIP3 of every code; writes bench/trim_code.spice
trim: $(GDS)
	$(SIGNOFF) sim signoff/kobnc.toml trim --corner tt

# the same sweep of every code at the other corners, to see where their best codes lie
trim-corners: $(GDS)
	@for corner in $(filter-out tt,$(CORNERS)); do \
		$(SIGNOFF) sim signoff/kobnc.toml trim --corner $$corner || exit 1; \
	done

# every bench at the crossings of the specification's ranges, outside CI
crossings: $(GDS)
	@for bench in ac noise psr buffer_off twotone top; do \
		$(SIGNOFF) sim bench/crossings.toml $$bench || exit 1; \
	done

# core layout from its Magic script; writes build/layout/kobnc_core.gds
layout:
	rm -f $(GDS)
	magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc layout/kobnc_core.tcl </dev/null
	test -s $(GDS)

# the drawn core, for every target that simulates it
$(GDS): layout/kobnc_core.tcl
	$(MAKE) layout

# picture of the core layout, doc/kobnc_core_layout.png
layout-png: layout
	$${PYTHON_EXE:-python3} layout/render.py

# datasheet plots and table from the last sign-off run; DATASHEET_FLAGS=--from-sim takes the curves from signoff sim
DATASHEET_FLAGS ?=
datasheet:
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/python -c 'import matplotlib' 2>/dev/null || \
		HOME=$(CURDIR)/build/venv build/venv/bin/pip install --no-cache-dir --disable-pip-version-check matplotlib==3.9.2
	MPLCONFIGDIR=$(CURDIR)/build/venv/mplconfig build/venv/bin/python doc/datasheet_plots.py $(DATASHEET_FLAGS)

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
