PYTHON ?= python3
CORNER ?= tt

.PHONY: all deps test loop cell charge-pump swaps signoff pending clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

# measurement code
test: deps
	$(PYTHON) -m pytest -q tests

# typical closed loop on transistors, figures printed
loop: deps
	signoff sim signoff/abitone.toml loop --corner $(CORNER)

# block benches at one corner
cell:
	$(PYTHON) benches/run_deck.py benches/cell.sp --corner $(CORNER)

# the pump's mismatch is specified at the low supply
charge-pump:
	$(PYTHON) benches/run_deck.py benches/charge_pump.sp --corner $(CORNER) --param vdd=1.14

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
