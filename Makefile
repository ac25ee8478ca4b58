# -----------------------------------------------------------------------------
# Makefile    Benches, tests and sign-off of holdwell-pair
# -----------------------------------------------------------------------------

CONFIG  := signoff/holdwell.toml
CORE    := signoff/core.toml
CORNER  ?= tt
SIM      = signoff sim $(CONFIG)
RUNS     = build/signoff/holdwell.sim.$(1)/spec/$(1)/$(CORNER)
PDK_ROOT ?= /opt/pdk
KLAYOUT  = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS      = build/gds/holdwell_core.gds
RULES    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json

# ---- Python packages -------------------------------------------------------------------
# The packages of requirements.txt go into a venv under build, and nothing is
# written under HOME, which may be empty or read-only. The venv sees the
# system's packages, so pip fetches only those missing or at another version,
# and the venv stays small in the tree copies of the planted faults. signoff runs its bench
# commands with the caller's PATH, so the venv's bin goes first to let their
# python3 find the packages.
BASE_PYTHON := $(or $(shell command -v python3),python3)
VENV        := build/venv
PYTHON      := $(VENV)/bin/python3
INSTALLED   := $(VENV)/installed
export PATH                         := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR                 := $(abspath build/matplotlib)
export KLAYOUT_HOME                 := $(abspath build/klayout)
export PIP_NO_CACHE_DIR             := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

# As many sign-off simulations at a time as there are cores, because CI's limit
# is wall time. A PSP run beside seven others costs more CPU time than beside
# three (CPU budget document, section 6).
CORES   := $(shell nproc 2>/dev/null || echo 2)
JOBS    ?= $(CORES)

.PHONY: setup check test signoff matching seeds layout wide-space plot area sfdr80 sweep sweep-check function sfdr10 offset noise review clean

# ---- set-up -------------------------------------------------------------------------
setup: $(INSTALLED)

# A change of requirements.txt builds the venv afresh. pip runs rustc --version
# for its user agent, and a rustup proxy on PATH would then write its settings
# under HOME, so rustup is given a home under build for these steps.
$(INSTALLED): export RUSTUP_HOME := $(abspath build/rustup)
$(INSTALLED): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p $(MPLCONFIGDIR)
	touch $@

# ---- test command ------------------------------------------------------------------
check: test layout wide-space signoff matching seeds

test: setup
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, so one CI run shows every verdict.
signoff: setup
	status=0; \
	signoff run $(CORE) -j $(JOBS) || status=1; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	exit $$status

# exits 1 when a figure of the extracted core is beyond its target
matching: setup
	$(PYTHON) -m holdwell.extracted build/signoff/core/netlists/holdwell_core.spice

# each mismatch sample of the paths' match and of the 80 MS/s record, with
# the model's sigma of the same two figures from the sfdr80 run at tt beside
RUN     := build/signoff/holdwell/spec
MODEL_SIGMA := ^model_(gain_difference_sigma_pct|cut_skew_sigma_ps) = [-+.0-9]
seeds: setup
	$(PYTHON) -m holdwell.seeds $(RUN)/mismatch --figure gain_difference_pct \
	    --figure cut_skew_ps --figure tg_interval_difference_ps
	@test "$$(grep -cE '$(MODEL_SIGMA)' $(RUN)/sfdr80/tt/command.log)" = 2 \
	    || { echo "error: seeds: no model sigma in $(RUN)/sfdr80/tt/command.log" >&2; exit 1; }
	grep -E '$(MODEL_SIGMA)' $(RUN)/sfdr80/tt/command.log
	$(PYTHON) -m holdwell.seeds $(RUN)/sfdr80_mismatch --figure sfdr_db \
	    --figure image_dbc --figure hd3_dbc --figure skew_ps

# ---- drawn core ----------------------------------------------------------------------
# Always rebuilt, because a planted fault patches the script in a copied tree.
layout:
	mkdir -p build/gds
	$(KLAYOUT) -rd output=$(GDS) -r layout/holdwell_core.py

# metal space beside wide lines, which the kit's deck misses (signoff/pending, drc-wide-space)
wide-space: layout
	$(KLAYOUT) -rd gds=$(GDS) -rd rules=$(RULES) -r layout/wide_space.py

plot: layout
	$(KLAYOUT) -rd gds=$(GDS) -rd png=doc/holdwell_core.png -r layout/plot.py

# area of the drawn core and an estimate for the blocks not drawn
area: layout
	$(KLAYOUT) -rd gds=$(GDS) -r layout/area.py

# ---- main job: 80 MS/s spectrum at one corner --------------------------------------
sfdr80: setup layout
	$(SIM) sfdr80 --corner $(CORNER)
	$(PYTHON) -m holdwell.post spectrum --samples 128 --cycles 31 \
	    --record $(call RUNS,sfdr80)/held.txt --plot doc/sfdr80_$(CORNER).png \
	    --title "sfdr80, $(CORNER), extracted core, make sfdr80"

# ---- model SFDR against input frequency, every corner ------------------------------
# signoff sim exits non-zero for a row it prints at a corner that the row does not
# gate (power_80 at ff_cold), so its status is ignored. Each run must instead
# leave the model's parameters and both SFDR figures, and sweep-check fails,
# naming the corner, where one did not. It can also be run by itself on the
# folders of an earlier sweep.
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold
SWEEP_RUN      = build/signoff/sfdr80_$(1)/spec/sfdr80/$(1)
SWEEP_CHECK    = failed=""; \
	for corner in $(SWEEP_CORNERS); do \
	    run=build/signoff/sfdr80_$$corner/spec/sfdr80/$$corner; \
	    if ! grep -qs "^sfdr_db = " $$run/command.log \
	            || ! grep -qs "^model_sfdr_db = " $$run/command.log \
	            || [ ! -s $$run/model_parameters.json ]; then \
	        echo "error: sweep: the sfdr80 run at $$corner left no figures in $$run" >&2; \
	        failed="$$failed $$corner"; \
	    fi; \
	done; \
	[ -z "$$failed" ] || { echo "error: sweep: no sfdr80 figures at$$failed" >&2; exit 1; }

sweep: setup layout
	for corner in $(SWEEP_CORNERS); do \
	    rm -rf build/signoff/sfdr80_$$corner; \
	    $(SIM) sfdr80 --corner $$corner --out build/signoff/sfdr80_$$corner || true; \
	done
	$(SWEEP_CHECK)
	$(PYTHON) -m holdwell.plot sweep --png doc/sfdr80_sweep.png \
	    $(foreach corner,$(SWEEP_CORNERS),--run $(call SWEEP_RUN,$(corner)))

sweep-check:
	@$(SWEEP_CHECK)

# ---- single benches ------------------------------------------------------------------
function sfdr10 noise: setup layout
	$(SIM) $@ --corner $(CORNER)

# nominal devices only; the 30 mismatch seeds run in make signoff
offset: setup layout
	signoff sim $(CORE) offset --corner tt --samples 0

# ---- review benches, results recorded in doc/blocks.rst -------------------------------
review: setup
	$(SIM) clkgen --corner ss_hot
	$(SIM) clkgen --corner ff_cold
	$(SIM) tg_resistance --corner ss_hot
	$(SIM) tg_resistance --corner ss_cold
	$(SIM) path_bottom --corner ss_hot
	$(SIM) path_bottom --corner ff_cold
	$(SIM) pedestal --corner tt
	$(SIM) startup --corner tt
	$(SIM) startup --corner ss_hot
	$(SIM) startup --corner ss_cold
	$(SIM) startup --corner ff_cold
	$(SIM) input_cap --corner tt
	$(SIM) input_cap --corner ss_hot
	$(SIM) input_cap --corner ss_cold
	$(SIM) input_cap --corner ff_cold
	$(SIM) reset --corner tt
	$(SIM) reset --corner ss_hot
	$(SIM) reset --corner ss_cold
	$(SIM) reset --corner ff_cold

clean:
	rm -rf build
