# poibias: `make` builds every view and simulates the macro at typical; `make test` is CI.
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv test pytest signoff sizing clean

all: venv
	signoff sim signoff/poibias.toml bias --corner tt
	signoff sim signoff/poibias.toml function --corner tt

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	signoff run signoff/poibias.toml

test: pytest signoff

clean:
	rm -rf build
