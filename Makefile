# SNALP: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/snalp.toml
export MPLBACKEND := Agg

.PHONY: test unit signoff pending lock osc fit behavioural plots slice wires2x clean

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# closed loop at tt on transistors, printing its figures
lock:
	signoff sim $(CONFIG) lock_tt --corner tt

osc:
	signoff sim $(CONFIG) osc --corner $(or $(CORNER),tt)

# oscillator fit at tt, committed as model/params/tt.json
fit:
	$(PYTHON) benches/osc.py --corner tt
	$(PYTHON) model/oscfit.py tt build/dev/osc/tt/tuning.csv model/params/tt.json

behavioural:
	$(PYTHON) benches/dev/loop_behavioural.py

# run time of a 20 ns whole-deck slice at tt
slice:
	$(PYTHON) benches/lock_tt.py --slice-ns 20

plots:
	$(PYTHON) doc/plots/tuning.py build/dev/osc/tt/tuning.csv doc/tuning_tt.png
	$(PYTHON) doc/plots/lock.py build/dev/lock_tt/tt/lock_tt.csv doc/lock_tt.png

wires2x:
	signoff run $(CONFIG) -D wires=2x

clean:
	rm -rf build
