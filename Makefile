# Boatswain-clock: benches, tests, sign-off and plots
CORNER ?= tt
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup signoff test unit-test rtl-test ring ring-seeds loop divider pfdcp model noise flow lock-map plots crossings wire-study clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# the main job: every check of the sign-off configuration
signoff: setup
	signoff run signoff/pll.toml

# unit tests, then the whole sign-off run; the logic tests run inside it as the logic bench
test: unit-test signoff

unit-test: setup
	$(PY) tests/run_unit.py

rtl-test:
	bash tests/rtl/run.sh

# one bench at one corner while designing
ring: setup
	$(PY) benches/ring.py --corner $(CORNER) --out build/ring/$(CORNER)

ring-seeds: setup
	$(PY) benches/ring_seeds.py --corner $(CORNER) --out build/ring_seeds/$(CORNER)

loop: setup
	$(PY) benches/loop.py --corner $(CORNER) --out build/loop/$(CORNER)

divider: setup
	$(PY) benches/divider.py --corner $(CORNER) --out build/divider/$(CORNER)

pfdcp: setup
	$(PY) benches/pfdcp.py --corner $(CORNER) --out build/pfdcp/$(CORNER)

model: setup
	$(PY) benches/model.py --corner $(CORNER) --out build/model/$(CORNER)

noise: setup
	$(PY) benches/noise.py --corner $(CORNER) --out build/noise/$(CORNER)

# the logic through the kit's OpenROAD flow; no transistor corner
flow: setup
	$(PY) benches/flow.py --out build/flow

# lock time of the model at tt against initial phase and frequency error
lock-map: setup
	$(PY) scripts/lock_map.py --params model/params_tt.txt --out build/lock_map --png doc/plots/lock_map.png

# studies outside sign-off; ONLY=cases,blocks narrows them
crossings: setup
	$(PY) scripts/crossings.py --only "$(ONLY)"

wire-study: setup
	$(PY) scripts/wire_study.py --only "$(ONLY)"

plots: setup
	$(PY) scripts/plot_tuning.py build/ring/$(CORNER)/ring_curves.csv doc/plots/tuning_curves.png
	$(PY) scripts/plot_lock.py build/loop/$(CORNER) doc/plots/lock_transient.png
	$(PY) scripts/plot_noise.py build/noise/$(CORNER)/phase_noise.csv doc/plots/phase_noise.png

clean:
	rm -rf build
