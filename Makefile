# poibias: `make` builds every view and simulates the macro at typical; `make test` is CI.
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test pytest signoff sizing clean

all: venv
	signoff sim signoff/poibias.toml bias --corner tt --samples 0
	signoff sim signoff/poibias.toml function --corner tt --samples 0

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: venv
	$(PY) -m pytest -q tests

# signoff run, whole, on each configuration in signoff/ (the project's sign-off; only SIGNOFF PASS
# is signed off). It prints signoff/pending, the list of what is not met yet.
signoff: venv
	@echo "== signoff/pending (not met yet, each with its reason)"; cat signoff/pending
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

# gm/ID, inverter delay and core-supply tables from the kit's models (committed in sizing/)
sizing: venv
	$(PY) -m poibias.sizing all

clean:
	rm -rf build
