PYTHON ?= python3
CORNER ?= tt
JOBS ?= 1

.PHONY: all deps test loop loop-split loop-settle vcdl-netlist ring pulse-sweep mismatch-seeds ringvcdl cell charge-pump pump-gain swaps signoff pending clean model-build model-test model noise-rj logic logic-reset rtl-check

all: test

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

# measurement code, then the model against its closed forms
test: deps model-test
	$(PYTHON) -m pytest -q tests

# model, its tests and the logic bench (Verilator and g++), built under build/model
model-build:
	model/build.sh build/model

model-test: model-build
	build/model/model_test tests/cases

# block runs at one corner written into the model's parameter file, then the model's rows
model: deps
	$(PYTHON) benches/model_bench.py --corner $(CORNER)

# development: the random jitter estimate alone (the model bench runs it at typical)
noise-rj: deps model-build
	$(PYTHON) benches/noise_rj.py --corner $(CORNER)

# controller closed around the model, and the Icarus reset test
logic:
	benches/logic/logic_bench.sh

logic-reset:
	benches/logic/reset_test.sh

# controller lint and synthesis: no warning, latch or multiple driver
rtl-check:
	scripts/check_rtl.sh

# loop bench at one corner: the transistor run started in lock from its tuning runs
loop: deps
	signoff sim signoff/abitone.toml loop --corner $(CORNER)

# development, outside CI until it fits its CPU: block runs, settling run, trim search, transistor run with the
# 33 ps step and the model comparison
loop-split: deps
	$(PYTHON) benches/loop_split.py --corner $(CORNER)

# development: the split's block runs and settling run alone
loop-settle: deps
	$(PYTHON) benches/loop_split.py --corner $(CORNER) --stop-after settle

# blocks/vcdl.sp from its generator
vcdl-netlist:
	$(PYTHON) -m simrun.vcdl

# block benches at one corner
ring: deps
	$(PYTHON) benches/ring_pattern.py --corner $(CORNER)

# development: the injection pulse's width sweep at one corner, both M, with a shaped source in place of the pulse
# generator (not part of CI; about 50 minutes of one core a corner)
pulse-sweep: deps
	$(PYTHON) benches/pulse_sweep.py --corner $(CORNER) --jobs $(JOBS)

ringvcdl: deps
	$(PYTHON) benches/ringvcdl.py --corner $(CORNER)

cell: deps
	$(PYTHON) benches/cell.py --corner $(CORNER)

# the pump's mismatch is specified at the low supply
charge-pump:
	$(PYTHON) benches/run_deck.py benches/charge_pump.sp --corner $(CORNER) --param vdd=1.14

# development: the pump's net charge against PFD skew at three vctrl levels
pump-gain:
	$(PYTHON) benches/pump_gain.py --corner $(CORNER) --jobs $(JOBS)

# development: behavioural loop, then one transistor block more at each step
swaps:
	$(PYTHON) benches/swaps.py

signoff:
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build

# development, outside CI: the ring/VCDL ratio at typical over SAMPLES mismatch seeds of draw SEED
SEED ?= 7
SAMPLES ?= 30
mismatch-seeds: deps
	$(PYTHON) benches/mismatch_seeds.py --seed $(SEED) --samples $(SAMPLES) --jobs $(JOBS)
