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

# block measurements at each CI corner, committed as model/params/CORNER.json; make -j4 fit runs the corners at once
FIT_CORNERS := tt ss_hot ff_cold ff_hot

fit: $(addprefix fit-,$(FIT_CORNERS))

fit-%:
	$(PYTHON) model/fit.py --corner $*

# logic bench on the real-number model with the committed fits, and the reset test
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic --corner tt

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
