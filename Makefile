PYTHON ?= python3
VENV := .venv
VENV_HDL21 := .venv-hdl21
PY := $(VENV)/bin/python
SIZER := $(PY) -m frame_sizer.cli
BLOCKS := opamp

.PHONY: all venvs tables test views build build-views antenna signoff pending ci clean

all: venvs

venvs: $(VENV)/.done $(VENV_HDL21)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

$(VENV_HDL21)/.done:
	$(PYTHON) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# gm/ID tables under build/tables, swept again only when the kit, ngspice or the grid change
tables: venvs
	$(SIZER) tables

test: venvs tables
	$(PY) -m pytest -q

# committed views, regenerated only on request and never in CI
views: venvs tables
	$(foreach block,$(BLOCKS),$(SIZER) size $(block) &&) true
	$(foreach block,$(BLOCKS),$(SIZER) netlist $(block) --writer hdl21 &&) true

# built views, from the committed design points
build-views: venvs tables
	$(foreach block,$(BLOCKS),$(SIZER) netlist $(block) --writer hdl21 --out build/cells/$(block).spice &&) true
	$(foreach block,$(BLOCKS),$(SIZER) layout $(block) &&) true

# ends with one line on what was built and how the check went, also when the check fails
build: build-views tables
	$(foreach block,$(BLOCKS),$(SIZER) size $(block) --out build/designs/$(block).toml &&) true
	@status=0; \
	$(foreach block,$(BLOCKS),$(SIZER) check $(block) --work build/runs/check-$(block) || status=1;) \
	where="$(foreach block,$(BLOCKS),$(block) in build/designs/$(block).toml build/cells/$(block).spice build/gds/$(block).gds)"; \
	if [ $$status = 0 ]; then \
		echo "build: sized, netlisted and drawn $$where; every figure of frame-sizer check within its tolerance"; \
	else \
		echo "build: sized, netlisted and drawn $$where; frame-sizer check found figures beyond their tolerance (above)"; \
	fi; \
	exit $$status

# the kit's antenna deck, which signoff does not run
antenna: build-views
	$(foreach block,$(BLOCKS),$(SIZER) antenna $(block) &&) true

signoff: build antenna
	$(foreach block,$(BLOCKS),signoff run signoff/$(block).toml &&) true

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

ci:
	$(MAKE) test && $(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
