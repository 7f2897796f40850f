# SNALP: benches, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/snalp.toml
export MPLBACKEND := Agg

.PHONY: test unit signoff pending lock osc bias detector relock fit constants noise lockbench agree model pump spe spur spe-debug spur-debug debug-corners divends behavioural plots plots-dev datasheet power wires2x crossings flow clean

CORNERS := tt ss_hot ff_cold ff_hot
HOLD ?= 100

# runs that the datasheet reads are stamped with the design state they ran on
STAMP := $(PYTHON) benches/design_state.py run
REPORT_1X := build/signoff/snalp-1x
REPORT_2X := build/signoff/snalp-2x

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(STAMP) $(REPORT_1X) -- signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items"
	@cat signoff/pending

# closed loop at tt, two-run form: ten transistor cycles in lock and the fitted settling run
lock:
	signoff sim $(CONFIG) lock_tt --corner tt

osc:
	signoff sim $(CONFIG) osc --corner $(or $(CORNER),tt)

# both servos' loop margins, the bias currents and the starts, nominal and ten seeds
bias:
	signoff sim $(CONFIG) bias --corner $(or $(CORNER),tt)

# the detector past its linear range against the model's detector
detector:
	signoff sim $(CONFIG) detector --corner $(or $(CORNER),tt)

# retargets N = 24 to 21 and back with the ring and divider fitted and every other block on transistors,
# outside CI: about 2,200 core-s at tt
relock:
	$(PYTHON) benches/relock.py --corner $(or $(CORNER),tt) --jobs 2

# block measurements at each CI corner, committed as model/params/CORNER.json; make -j4 fit runs the corners at once
FIT_CORNERS := $(CORNERS)

fit: $(addprefix fit-,$(FIT_CORNERS))

fit-%:
	$(PYTHON) model/fit.py --corner $*

# logic bench on the real-number model with the committed fits, and the reset test
.PHONY: logic
logic:
	signoff sim $(CONFIG) logic --corner tt

# the flow bench: the logic through the stock asap7 flow into build/flow, routed and timed alone at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# the routed logic from build/flow's GDS; needs a Python with the klayout module
.PHONY: layout-picture
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-picture:
	$(LAYOUT_PYTHON) flow/draw_layout.py --out doc/logic_layout.png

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

# the same in debug mode (amp_en low), each point held for HOLD reference cycles, with the idle node's error;
# each corner and hold keeps its own folder under build/debug for the datasheet
debug_dir = build/debug/$(1)-$(or $(CORNER),tt)-h$(HOLD)

spe-debug spur-debug: %-debug:
	rm -rf $(call debug_dir,$*)
	mkdir -p $(call debug_dir,$*)
	$(STAMP) $(call debug_dir,$*) --log $(call debug_dir,$*)/stdout.txt -- \
		$(PYTHON) benches/$*.py --corner $(or $(CORNER),tt) --jobs 2 --debug \
		--hold $(HOLD) --summary $(call debug_dir,$*)/summary.json

debug-corners:
	for corner in $(CORNERS); do $(MAKE) spe-debug spur-debug CORNER=$$corner HOLD=$(HOLD) || exit 1; done

behavioural:
	$(PYTHON) benches/dev/loop_behavioural.py

# the short benches at the crossing corners of benches/crossings.toml, outside CI, tabled in build/crossings/results.md
crossings:
	$(STAMP) build/crossings -- $(PYTHON) benches/crossings.py --jobs 3

# the spec check again with every wire load doubled; the faults are not rerun
wires2x:
	$(STAMP) $(REPORT_2X) -- signoff run $(CONFIG) -D wires=2x --only spec

# the datasheet's plots, from the run folders of the 1x report
plots:
	$(PYTHON) doc/plots/tuning_corners.py doc/datasheet/tuning.png $(foreach c,$(CORNERS),$(c)=$(REPORT_1X)/spec/osc/$(c)/tuning.csv)
	$(PYTHON) doc/plots/lock_corners.py doc/datasheet/lock.png $(foreach c,$(CORNERS),$(c)=$(REPORT_1X)/spec/lock/$(c)/settle_rnm/settle.csv)
	$(PYTHON) doc/plots/phase_noise.py --worst doc/datasheet/phase_noise.png $(foreach c,$(CORNERS),$(REPORT_1X)/spec/model/$(c)/noise.json)

# the plots of the design notes, from development runs under build/dev
plots-dev:
	$(PYTHON) doc/plots/tuning.py build/dev/osc/tt/tuning.csv doc/tuning_tt.png
	$(PYTHON) doc/plots/lock_corners.py doc/lock_corners.png $(foreach c,$(CORNERS),$(c)=build/dev/lock/$(c)/settle_rnm/settle.csv)
	$(PYTHON) doc/plots/phase_noise.py doc/phase_noise_tt.png $(foreach c,$(CORNERS),build/dev/noise/$(c)/noise.json)

# the datasheet from the stamped 1x and 2x reports, the crossings, the debug runs and the power run; mixed design states are refused
# A run that is not there yet is left out, and the datasheet says so at its top.
datasheet: plots
	$(PYTHON) doc/datasheet.py --signoff $(REPORT_1X) $(if $(wildcard $(REPORT_2X)),--wires2x $(REPORT_2X)) \
		$(if $(wildcard build/crossings),--crossings build/crossings) $(if $(wildcard build/debug),--debug build/debug) \
		$(if $(wildcard build/dev/power/tt),--power build/dev/power/tt) --out doc/datasheet.md

# supply power by block at tt, 5.0 GHz, in lock, outside CI
power:
	$(STAMP) build/dev/power/tt -- $(PYTHON) benches/power_blocks.py --corner tt

clean:
	rm -rf build
