# ================================================================================================
# Makefile   poibias views, simulations and CI
# ================================================================================================
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
CELLS := poibias_core poibias_mirror poibias_kick poibias_pd poibias_rdy poibias
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv layout model example plots rules pytest signoff test sizing clean
.PHONY: records records-temp records-vdd records-ramp records-pd records-mc records-rdy
.PHONY: datasheet

# ---- main job: every view, and the macro simulated at typical ----------------------------------
all: layout example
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
	@mkdir -p build/lef
	CELL=poibias GDS=build/layout/poibias.gds LEF=build/lef/poibias.lef magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl

# Layout pictures for the datasheet (committed in docs/)
plots: layout
	$(PYTHON_EXE) layout/render.py build/layout/poibias_core.gds docs/layout_core.png 960 720
	$(PYTHON_EXE) layout/render.py build/layout/poibias_mirror.gds docs/layout_mirror.png 960 480
	$(PYTHON_EXE) layout/render.py build/layout/poibias_kick.gds docs/layout_kick.png 640 480
	$(PYTHON_EXE) layout/render.py build/layout/poibias_pd.gds docs/layout_pd.png 640 480
	$(PYTHON_EXE) layout/render.py build/layout/poibias_rdy.gds docs/layout_rdy.png 960 720
	$(PYTHON_EXE) layout/render.py build/layout/poibias.gds docs/layout_top.png 960 640

# The specification's own rule counts, each held at zero.
rules: layout
	@set -e; for cell in $(CELLS); do \
	  echo "== rules $$cell"; $(PY) -m poibias.rules --zero build/layout/$$cell.gds $$cell; \
	done

# ---- model -------------------------------------------------------------------------------------
model: build/model/poibias.osdi
build/model/poibias.osdi: model/poibias.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The card fitted at typical by the model bench, then the example deck on it
KIT_INIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
example: model layout
	signoff sim signoff/poibias.toml model --corner tt --out build/model/fit
	cp build/model/fit/spec/model/tt/poibias_fit.mod build/model/poibias_tt.mod
	@mkdir -p build/model/example
	{ cat $(KIT_INIT); echo "osdi $(CURDIR)/build/model/poibias.osdi"; \
	  echo "setcs sourcepath = ( \$$sourcepath '$(CURDIR)' )"; } > build/model/example/.spiceinit
	cd build/model/example && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/model/example.sp > example.log

# ---- records: long sweeps outside CI -----------------------------------------------------------
RECORD         := signoff sim records/records.toml
RECORD_CORNERS := tt,slow,fast
RECORD_TEMPS   := -20,-15,-10,-5,0,5,10,15,20,25,30,35,40,45,50,55,60,65,70,75,80,85
RECORD_VDDS    := 1.08,1.10,1.12,1.14,1.16,1.18,1.20,1.22,1.24,1.26,1.28,1.30,1.32
RECORD_RAMPS   := 1u,10u,100u,1m,10m
RECORD_WIDTHS  := 1n,2n,5n,10n,20n,50n,100n,200n,500n,1u
RECORD_SAMPLES := 200
RECORD_TRIP    := 40
RECORD_RDY_OP  := 400

# signoff exits 1 whenever a row misses, and the locked rows miss by design away from their own
# corners, so status 1 passes here. poibias.records then fails on any run that is missing,
# unfinished or garbled.
records: records-temp records-vdd records-ramp records-pd records-mc records-rdy

# $(call sweep,RECORD,BENCH,PARAMETER,POINTS): one bench over one swept parameter at every corner
define sweep
	time $(RECORD) $(2) --corner $(RECORD_CORNERS) --at $(3)=$(4) --samples 0 -j 3 \
	  --out build/records/$(1) || [ $$? -eq 1 ]
	$(PY) -m poibias.records $(1) build/records/$(1).csv build/records/$(1) \
	  --corners $(RECORD_CORNERS) --points=$(4)
endef

records-temp: layout venv
	$(call sweep,temp,bias,temp,$(RECORD_TEMPS))

# One corner at a time at its own temperature: iout_range would add -20 and 85 C to every point.
records-vdd: layout venv
	time for corner in tt:27 slow:-20 fast:85; do \
	  $(RECORD) bias --corner $${corner%:*} --at vdd=$(RECORD_VDDS) --at temp=$${corner#*:} \
	    --samples 0 -j 3 --out build/records/vdd-$${corner%:*} || [ $$? -eq 1 ] || exit; \
	done
	$(PY) -m poibias.records vdd build/records/vdd.csv build/records/vdd-{tt,slow,fast} \
	  --corners $(RECORD_CORNERS) --points=$(RECORD_VDDS)

records-ramp: layout venv
	$(call sweep,ramp,ramp,ramp,$(RECORD_RAMPS))

records-pd: layout venv
	$(call sweep,pd,pulse,width,$(RECORD_WIDTHS))

records-mc: layout venv
	time $(RECORD) bias --corner tt --samples $(RECORD_SAMPLES) -j 3 \
	  --out build/records/mc-bias || [ $$? -eq 1 ]
	time $(RECORD) wake --corner tt --samples $(RECORD_SAMPLES) -j 3 \
	  --out build/records/mc-wake || [ $$? -eq 1 ]
	$(PY) -m poibias.records mc build/records/mc.csv build/records/mc-bias build/records/mc-wake \
	  --samples $(RECORD_SAMPLES)

# F's margin under mismatch: its trip share of each sample's own operating point at every corner
# (five extracted blocks), and RDY at the operating point of the drawn macro at slow, -20 C
records-rdy: layout venv
	time $(RECORD) fshare --corner $(RECORD_CORNERS) --samples $(RECORD_TRIP) -j 3 \
	  --out build/records/rdy-share || [ $$? -eq 1 ]
	time signoff sim signoff/poibias_macro.toml rdy_op --corner slow --samples $(RECORD_RDY_OP) \
	  -j 3 --out build/records/rdy-op || [ $$? -eq 1 ]
	$(PY) -m poibias.records rdy build/records/rdy-share.csv build/records/rdy-op.csv \
	  build/records/rdy-share build/records/rdy-op --samples $(RECORD_TRIP) \
	  --op-samples $(RECORD_RDY_OP)

# ---- datasheet ---------------------------------------------------------------------------------
# Tables from the last `make signoff`, plots from `make records`: each must be there already.
DATASHEET := signoff sim datasheet/datasheet.toml

datasheet: plots example venv
	$(DATASHEET) pdcharge --corner tt,slow,fast -j 2
	$(DATASHEET) wake --corner tt,slow -j 2
	$(PY) -m poibias.plots
	$(PY) -m poibias.datasheet

# ---- CI ----------------------------------------------------------------------------------------
pytest: venv model
	$(PY) -m pytest -q tests

# Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is in signoff/pending.
signoff: layout model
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
