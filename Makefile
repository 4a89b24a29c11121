# ================================================================================================
# Makefile   poibias views, simulations and CI
# ================================================================================================
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
CELLS := poibias_core poibias_mirror
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv layout plots rules pytest signoff test sizing clean

# ---- main job: every view, and the macro simulated at typical ----------------------------------
all: layout
	signoff sim signoff/poibias.toml bias --corner tt --samples 0
	signoff sim signoff/poibias.toml function --corner tt --samples 0

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---- layout ------------------------------------------------------------------------------------
# The kit's PCells run under KLayout's own python (PYTHON_EXE); the script itself under the venv.
layout: venv
	$(if $(PYTHON_EXE),,$(error PYTHON_EXE must name the klayout-enabled python (/opt/eda/bin/python3)))
	$(PY) layout/poibias_layout.py

# Layout pictures for the datasheet (committed in docs/)
plots: layout
	$(PYTHON_EXE) layout/render.py build/layout/poibias_core.gds docs/layout_core.png 960 720
	$(PYTHON_EXE) layout/render.py build/layout/poibias_mirror.gds docs/layout_mirror.png 960 480

# The specification's own rule counts, each held at zero.
rules: layout
	@set -e; for cell in $(CELLS); do \
	  echo "== rules $$cell"; $(PY) -m poibias.rules --zero build/layout/$$cell.gds $$cell; \
	done

# ---- CI ----------------------------------------------------------------------------------------
pytest: venv
	$(PY) -m pytest -q tests

# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in signoff/pending.
signoff: layout
	@echo "== signoff/pending (not met yet, each with its reason)"; cat signoff/pending
	@set -e; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; start=$$SECONDS; signoff run $$config; \
	  echo "== $$config took $$((SECONDS - start)) s"; done

test: pytest rules signoff

# ---- tables ------------------------------------------------------------------------------------
# gm/ID, inverter delay and core-supply tables from the kit's models (committed in sizing/)
sizing: venv
	$(PY) -m poibias.sizing all

clean:
	rm -rf build
