PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv lane blocks logic offset offset-driven channel model sweeps plots passives crossings test pytest signoff pending clean

all: test

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PY)

venv: $(PY)

# CHANNEL
channel: $(PY)
	$(PY) channel/gen_channel.py

# BENCHES AT TYPICAL
lane: $(PY)
	signoff sim signoff/filpass.toml lane --corner tt

blocks: $(PY)
	signoff sim signoff/filpass.toml blocks --corner tt

logic: $(PY)
	signoff sim signoff/filpass.toml logic --corner tt
	$(PY) benches/logic/plot_training.py

# the 30 mismatch samples of the offset row at typical
offset: $(PY)
	signoff sim signoff/filpass.toml offset --corner tt -j 2 --out build/offset_tt

# mismatch sample 1 at each corner (signoff takes two samples at least), nulled with the far end transmitting; figures go into doc/design_notes.md
OFFSET_DRIVEN := build/offset_driven
offset-driven: $(PY)
	signoff sim signoff/filpass.toml offset --corner tt,slow,fast --samples 2 -j 2 --out $(OFFSET_DRIVEN)
	@set -e; for corner in tt slow fast; do \
	  $(PY) benches/offset.py --driven --dir $(OFFSET_DRIVEN)/$$corner \
	    --header $(OFFSET_DRIVEN)/spec/offset/$${corner}_sample_1/header.spice > $(OFFSET_DRIVEN)/$$corner.txt; \
	  echo "$$corner:"; grep -E '^(offset_mv|offset_driven|driven_|ap_gain|ap_offset|cpu_)' $(OFFSET_DRIVEN)/$$corner.txt; \
	done

# BLOCKS AWAY FROM THE LOCKED CORNERS
# the crossings that CI also runs, while designing
crossings: $(PY)
	signoff sim signoff/crossings.toml blocks --corner slow_cold,fast_hot_low -j 2 --out build/crossings

# passives against transistors, outside CI; the results go into doc/design_notes.md
passives: $(PY)
	signoff sim benches/corners/passives.toml blocks --corner res_wcs_cap_bcs,res_bcs_cap_wcs -j 2 --out build/passives

# the model's typical parameters, from its own block runs
BLOCKS_HEADER ?= build/signoff/filpass.sim.blocks/spec/blocks/tt/header.spice
model: $(PY)
	$(PY) -m model.build --header $(BLOCKS_HEADER) --dir build/model_tt --name tt --out model/nominal_tt.json

# sweeps that the blocks bench leaves out, with the clock delay measured on the same header
sweeps: $(PY)
	$(PY) benches/sweeps.py --header $(BLOCKS_HEADER) --dir build/sweeps

# plots from the last `make lane` run
LANE_RUN ?= build/signoff/filpass.sim.lane/spec/lane/tt
plots: $(PY)
	$(PY) channel/plot_loss.py
	$(PY) benches/plot_eye.py --run $(LANE_RUN)
	$(PY) benches/plot_margin.py --run $(LANE_RUN) --out doc/plots/margin_tt.png

# TESTS AND SIGN-OFF
pytest: $(PY)
	$(PY) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: $(PY)
	@test -n "$(strip $(CONFIGS))" || { echo "no configuration found in signoff/" >&2; exit 1; }
	@set -e; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest
	@mkdir -p build
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	  $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
