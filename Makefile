# SNALP: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/snalp.toml
export MPLBACKEND := Agg

.PHONY: test unit signoff pending lock osc fit constants noise lockbench agree model behavioural plots wires2x clean

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# closed loop at tt, two-run form: ten transistor cycles in lock and the fitted settling run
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

# the code rule's target, from the filter in netlists/lpf.sp
constants:
	$(PYTHON) model/loop.py constants

# noise estimate at one corner from the committed fit's tuning
noise:
	$(PYTHON) benches/noise.py --corner $(or $(CORNER),tt) --tuning model/params/$(or $(CORNER),tt).json --workers 2

# one bench at one corner outside signoff: lock (sign runs beside the settling run), the model against
# the transistors (kept out of CI for its run time), and the model
lockbench:
	$(PYTHON) benches/lock.py --corner $(or $(CORNER),tt)

agree:
	$(PYTHON) benches/agree.py --corner $(or $(CORNER),tt)

model:
	$(PYTHON) model/bench.py --corner $(or $(CORNER),tt) --jobs 2

behavioural:
	$(PYTHON) benches/dev/loop_behavioural.py

plots:
	$(PYTHON) doc/plots/tuning.py build/dev/osc/tt/tuning.csv doc/tuning_tt.png
	$(PYTHON) doc/plots/lock_corners.py doc/lock_corners.png $(foreach c,tt ss_hot ff_cold ff_hot,$(c)=build/dev/lock/$(c)/settle_rnm/settle.csv)
	$(PYTHON) doc/plots/phase_noise.py doc/phase_noise_tt.png build/dev/noise/tt/noise.json build/dev/noise/ss_hot/noise.json build/dev/noise/ff_cold/noise.json build/dev/noise/ff_hot/noise.json

wires2x:
	signoff run $(CONFIG) -D wires=2x

clean:
	rm -rf build
