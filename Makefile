# ============================================================================
# Makefile   montane-therm simulation, tests and sign-off
# ============================================================================
CONFIG   := signoff/montane_therm.toml
PYTHON   := python3
SIM_DIR  := build/signoff/montane_therm.sim.transfer/spec/transfer/tt

.PHONY: sim test signoff pending gmid gmid-quick ratio-budget bench stability-box crossings width-skew spread-100 spread-breakdown model model-records datasheet-runs datasheet layout layout-png clean

# ----------------------------------------------------------------------------
# Main job: transfer at typical, both ranges, with its plot
# ----------------------------------------------------------------------------
# signoff sim exits non-zero on a missed row; the plot still needs the data,
# and fails if the run left none.
sim:
	-signoff sim $(CONFIG) transfer --corner tt
	rm -f build/transfer_tt.png
	$(PYTHON) -m montane.plot $(SIM_DIR) build/transfer_tt.png
	@echo "plot: build/transfer_tt.png"

# ----------------------------------------------------------------------------
# Test command: unit tests, then the whole sign-off of every configuration
# ----------------------------------------------------------------------------
test: layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m montane.device_range ip/*.spice benches/*.spice benches/*.sp
	$(PYTHON) -m montane.layout_rules build/gds/ptat_core.gds
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Design runs
# ----------------------------------------------------------------------------
gmid:
	$(PYTHON) -m montane.gmid

gmid-quick:
	$(PYTHON) -m montane.gmid --quick

ratio-budget:
	$(PYTHON) -m montane.ratio_budget

# One bench at one corner, e.g. make bench BENCH=range_step CORNER=ss_cold
BENCH  ?= transfer
CORNER ?= tt
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Phase margin over process, supply and temperature, table in build/box.
# Both long runs take the schematics; the drawn core is judged at the locked
# corners of the sign-off.
stability-box:
	$(PYTHON) -m montane.box --schematic

# Each block's shortest bench at the corner crossings, table in build/crossings
crossings:
	$(PYTHON) -m montane.crossings --schematic

# Transfer with every finger 20 nm narrower and 20 nm wider, table in build/skew
width-skew:
	$(PYTHON) -m montane.skew

# Untrimmed spread on 100 mismatch samples at typical
spread-100:
	signoff sim $(CONFIG) spread --corner tt --samples 100 -j 6

# Spread of each device group with mismatch off on every other device
spread-breakdown:
	$(PYTHON) -m montane.spread_breakdown

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------
MODEL_CORNERS := tt,ss_cold,ff_hot,ff_wcs_cold

# The model bench at every corner, as CI runs it
model:
	signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 4

# Two-point trim in 1 C steps at every corner and 1,000 mismatch samples at
# tt, tables in build/model. The bench runs with 1 C steps; a missed row
# there does not stop the records, which fail on their own if a run is
# missing.
model-records:
	-MODEL_STEP_C=1 signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) -j 4 --out build/model_records
	$(PYTHON) -m model.records build/model_records

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
# Runs behind doc/ds_*.png, the core extracted and on its schematic. The
# spread histogram reads the run of spread-100, the noise curve that of model.
datasheet-runs:
	signoff sim $(CONFIG) transfer --corner tt,ss_cold,ff_hot -j 3 --out build/ds/transfer_ext
	signoff sim $(CONFIG) transfer --corner tt,ss_cold,ff_hot -j 3 --schematic --out build/ds/transfer_sch
	signoff sim $(CONFIG) power_up_fast range_step --corner tt -j 3 --out build/ds/wave

# Draws from recorded runs only, and names the target of any run missing
datasheet:
	$(PYTHON) -m montane.curves

# ----------------------------------------------------------------------------
# Layout of the core
# ----------------------------------------------------------------------------
layout:
	$(PYTHON) layout/ptat_core.py build/gds/ptat_core.gds

layout-png: layout
	$(PYTHON) layout/plot_gds.py build/gds/ptat_core.gds doc/ptat_core_layout.png

clean:
	rm -rf build
