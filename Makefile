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

build: build-views tables
	$(foreach block,$(BLOCKS),$(SIZER) size $(block) --out build/designs/$(block).toml &&) true
	$(foreach block,$(BLOCKS),$(SIZER) check $(block) --work build/runs/check-$(block) &&) true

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
