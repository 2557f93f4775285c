# odpad_ivwatch

PAD := sky130_fd_io__top_gpiov2
INPUT_PAD := sky130_fd_io__top_xres4v2
IHP_PADS := sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
IHP_INPUT_PAD := sg13g2_IOPadIn
IHP_INPUT_PADS := $(IHP_INPUT_PAD) sg13g2_IOPadAnalog
LIBERTY_KIT := ihp-sg13g2
CASES := tests/cases/pads/test_pad_r1k_gnd.toml tests/cases/pads/test_pad_r1k_vcc.toml
CORNERS := tt ss ff
PYTHON_SYSTEM ?= /usr/bin/python3.13
VENV := .venv
PYTHON := $(VENV)/bin/python
IVWATCH := PYTHONPATH=src $(PYTHON) -m odpad_ivwatch
export PDK_ROOT ?= /opt/pdk

.PHONY: models ibis liberty libraries liberty-report check test unit cases inputs ihp ihp-inputs trip regress signoff playback ramp plots reports venv clean

# the main job: one pad's IBIS model and the kit's pad libraries
models: ibis liberty

ibis: $(VENV)/.installed
	$(IVWATCH) extract $(PAD)

# the sg13g2_io pad libraries at every corner, their comparison with the kit's own tables, and the
# small design that Yosys maps with each of them
liberty: libraries
	$(IVWATCH) kit-tables $(LIBERTY_KIT)
	$(IVWATCH) map $(LIBERTY_KIT)

libraries: $(VENV)/.installed
	$(IVWATCH) liberty $(LIBERTY_KIT)

# the committed report and typ library of the pad libraries; the report states the verdict of a fresh
# signoff run, whatever it is
liberty-report: liberty
	signoff run signoff/sg13g2_io_liberty.toml || true
	$(IVWATCH) liberty-report $(LIBERTY_KIT)
	cp build/liberty/sg13g2_io_typ.lib liberty/sg13g2_io_typ.lib

check: $(VENV)/.installed
	$(PYTHON) -m pytest -q
	$(IVWATCH) extract $(PAD)
	$(IVWATCH) regress $(PAD)
	$(IVWATCH) check $(PAD)
	$(MAKE) cases
	$(MAKE) inputs
	$(MAKE) ihp
	$(MAKE) ihp-inputs
	$(MAKE) liberty
	signoff run signoff/gpiov2.toml
	signoff run signoff/xres4v2.toml
	for cell in $(IHP_PADS) $(IHP_INPUT_PADS); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/sg13g2_io_liberty.toml

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

# some tests by file, for the own-test faults
unit: $(VENV)/.installed
	$(PYTHON) -m pytest -q $(TESTS)

# the termination test pads through the whole flow; their misses are listed, not failed
cases: $(VENV)/.installed
	for pad in $(CASES); do \
		$(IVWATCH) extract $$pad && $(IVWATCH) regress $$pad && $(IVWATCH) check $$pad || exit 1; \
		for corner in $(CORNERS); do $(IVWATCH) playback $$pad --corner $$corner || exit 1; done; \
	done
	$(IVWATCH) misses $(CASES) --pending signoff/pending

# the input pad's models: extraction, regression gate, both readers and the trip points against a
# slow transient ramp
inputs: $(VENV)/.installed
	$(IVWATCH) extract $(INPUT_PAD)
	$(IVWATCH) regress $(INPUT_PAD)
	$(IVWATCH) check $(INPUT_PAD)
	$(IVWATCH) trip $(INPUT_PAD) --corner tt

# the sg13g2_io pads: extraction, regression gate, both readers and the measured Vinl and Vinh against
# a slow transient ramp
ihp: $(VENV)/.installed
	for pad in $(IHP_PADS); do \
		$(IVWATCH) extract $$pad && $(IVWATCH) regress $$pad && $(IVWATCH) check $$pad \
			&& $(IVWATCH) trip $$pad --corner typ || exit 1; \
	done

# the sg13g2_io input and analog pads: extraction, regression gate and both readers, and the input
# pad's measured Vinl and Vinh against a slow transient ramp
ihp-inputs: $(VENV)/.installed
	for pad in $(IHP_INPUT_PADS); do \
		$(IVWATCH) extract $$pad && $(IVWATCH) regress $$pad && $(IVWATCH) check $$pad || exit 1; \
	done
	$(IVWATCH) trip $(IHP_INPUT_PAD) --corner typ

trip: $(VENV)/.installed
	$(IVWATCH) extract $(INPUT_PAD)
	$(IVWATCH) trip $(INPUT_PAD) --corner tt

# the regression gate alone: extract, then compare with the accepted summaries in tests/cases/
regress: $(VENV)/.installed
	$(IVWATCH) extract $(PAD)
	$(IVWATCH) regress $(PAD)

playback: $(VENV)/.installed
	for corner in $(CORNERS); do $(IVWATCH) playback $(PAD) --corner $$corner || exit 1; done

ramp: $(VENV)/.installed
	for corner in $(CORNERS); do $(IVWATCH) ramp $(PAD) --corner $$corner || exit 1; done

plots: $(VENV)/.installed
	for pad in $(PAD) $(CASES); do $(IVWATCH) plots $$pad || exit 1; done

# the committed reports, from fresh extractions, playback and ramp benches of every pad, the V-t
# benches and time step check of gpiov2's and the sg13g2_io pads' transients, the threshold ramp and
# diode transit-time check of the sg13g2_io I/O pads at typ, the threshold ramp of sg13g2_IOPadIn,
# and the list of every playback miss. An sg13g2_io pad whose time step or threshold ramp check is
# unmet still gets its report, which names the check, and the target fails once every sg13g2_io pad
# has been written.
reports: $(VENV)/.installed
	$(IVWATCH) extract $(PAD)
	for corner in $(CORNERS); do \
		$(IVWATCH) playback $(PAD) --corner $$corner && $(IVWATCH) ramp $(PAD) --corner $$corner \
			&& $(IVWATCH) vt $(PAD) --corner $$corner || exit 1; \
	done
	$(IVWATCH) timestep $(PAD)
	$(IVWATCH) report $(PAD)
	for pad in $(CASES); do \
		$(IVWATCH) extract $$pad || exit 1; \
		for corner in $(CORNERS); do $(IVWATCH) playback $$pad --corner $$corner || exit 1; done; \
		$(IVWATCH) report $$pad || exit 1; \
	done
	$(IVWATCH) extract $(INPUT_PAD)
	for corner in $(CORNERS); do $(IVWATCH) playback $(INPUT_PAD) --corner $$corner || exit 1; done
	$(IVWATCH) trip $(INPUT_PAD) --corner tt
	$(IVWATCH) report $(INPUT_PAD)
	for pad in $(PAD) $(INPUT_PAD); do \
		status=0; $(IVWATCH) regress $$pad --corner tt --temp 100 \
			--report reports/$${pad}_regress_tt_temp100.md || status=$$?; [ $$status -le 1 ] || exit 1; \
	done
	failed=""; \
	for pad in $(IHP_PADS); do \
		$(IVWATCH) extract $$pad || exit 1; \
		for corner in typ slow fast; do \
			$(IVWATCH) playback $$pad --corner $$corner && $(IVWATCH) ramp $$pad --corner $$corner \
				&& $(IVWATCH) vt $$pad --corner $$corner || exit 1; \
		done; \
		$(IVWATCH) timestep $$pad || failed="$$failed $$pad:timestep"; \
		$(IVWATCH) trip $$pad --corner typ || failed="$$failed $$pad:trip"; \
		$(IVWATCH) diode $$pad --corner typ && $(IVWATCH) report $$pad || exit 1; \
	done; \
	for pad in $(IHP_INPUT_PADS); do \
		$(IVWATCH) extract $$pad || exit 1; \
		for corner in typ slow fast; do $(IVWATCH) playback $$pad --corner $$corner || exit 1; done; \
		if [ $$pad = $(IHP_INPUT_PAD) ]; then \
			$(IVWATCH) trip $$pad --corner typ || failed="$$failed $$pad:trip"; \
		fi; \
		$(IVWATCH) report $$pad || exit 1; \
	done; \
	$(IVWATCH) misses $(PAD) $(CASES) $(INPUT_PAD) $(IHP_PADS) $(IHP_INPUT_PADS) --report reports/playback_misses.md || exit 1; \
	[ -z "$$failed" ] || { echo "reports: unmet checks:$$failed"; exit 1; }

venv: $(VENV)/.installed

# Install what the package imports, but not the package itself, so that every copy of the tree
# runs its own sources.
$(VENV)/.installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check \
		$$($(PYTHON_SYSTEM) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

clean:
	rm -rf build
