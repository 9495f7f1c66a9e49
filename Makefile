# Maistep build and sign-off
PYTHON ?= python3
CONFIG := signoff/maistep.toml
CELLS := $(wildcard spice/maistep_*.sp)

.PHONY: all loop settle unit signoff pending plots test clean

all: loop

# run the loop bench at the typical corner
loop: $(CELLS)
	signoff sim $(CONFIG) loop --corner tt

# run the settling run at the typical corner
settle: $(CELLS)
	signoff sim $(CONFIG) settle --corner tt

# test the measurement code
unit:
	$(PYTHON) -m pytest -q tests

# run every row at every corner
signoff:
	signoff run $(CONFIG)

# redraw the lock plot from the last typical-corner loop run
plots:
	$(PYTHON) -m benches.plots build/signoff/maistep.sim.loop/spec/loop/tt doc/plots/lock_tt.png

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
