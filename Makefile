# SNALP: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/snalp.toml
export MPLBACKEND := Agg

.PHONY: test unit signoff pending lock osc fit constants noise lockbench agree model pump spe spur spe-debug spur-debug divends behavioural plots wires2x crossings clean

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

# the divider at both ends of the ring's range, outside CI: the slow end's count adds about 560 core-s a corner at tt
divends:
	SIGNOFF_CORNER=$(or $(CORNER),tt) $(PYTHON) benches/div.py --ends fast slow

# each side's charge on single pulses and trains against its DC current times the width
pump:
	signoff sim $(CONFIG) pump --corner $(or $(CORNER),tt)

# static phase error and reference spur over ten mismatch seeds, at one corner outside signoff
spe:
	$(PYTHON) benches/spe.py --corner $(or $(CORNER),tt) --jobs 2

spur:
	$(PYTHON) benches/spur.py --corner $(or $(CORNER),tt) --jobs 2

# the same in debug mode (amp_en low), each point held for 100 reference cycles, with the idle node's error
spe-debug:
	$(PYTHON) benches/spe.py --corner $(or $(CORNER),tt) --jobs 2 --debug

spur-debug:
	$(PYTHON) benches/spur.py --corner $(or $(CORNER),tt) --jobs 2 --debug

behavioural:
	$(PYTHON) benches/dev/loop_behavioural.py

# the short benches at the crossing corners of benches/crossings.toml, outside CI, tabled in build/crossings/results.md
crossings:
	$(PYTHON) benches/crossings.py --jobs 3

plots:
	$(PYTHON) doc/plots/tuning.py build/dev/osc/tt/tuning.csv doc/tuning_tt.png
	$(PYTHON) doc/plots/lock_corners.py doc/lock_corners.png $(foreach c,tt ss_hot ff_cold ff_hot,$(c)=build/dev/lock/$(c)/settle_rnm/settle.csv)
	$(PYTHON) doc/plots/phase_noise.py doc/phase_noise_tt.png build/dev/noise/tt/noise.json build/dev/noise/ss_hot/noise.json build/dev/noise/ff_cold/noise.json build/dev/noise/ff_hot/noise.json

wires2x:
	signoff run $(CONFIG) -D wires=2x

clean:
	rm -rf build
