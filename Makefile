# Maistep build and sign-off
PYTHON ?= python3
CONFIG := signoff/maistep.toml
CELLS := $(wildcard spice/maistep_*.sp)

# Print the benches' progress from their logs while signoff runs (folder, then the command)
FOLLOW = $(PYTHON) -m benches.follow
SIM_OUT = build/signoff/maistep.sim.$(1)

.PHONY: all loop model logic bands ripple divider detector spur duty supply budget lint unit signoff wire-loads pending failed plots tuning area crossings flow logic-layout test clean

all: loop

# run the loop bench at the typical corner
loop: $(CELLS)
	$(FOLLOW) $(call SIM_OUT,loop) -- signoff sim $(CONFIG) loop --corner tt --out $(call SIM_OUT,loop)

# fit the blocks and run the model at the typical corner
model: $(CELLS)
	$(FOLLOW) $(call SIM_OUT,model) -- signoff sim $(CONFIG) model --corner tt --out $(call SIM_OUT,model)

# run one circuit bench at the typical corner
bands ripple divider detector spur duty supply budget: $(CELLS)
	$(FOLLOW) $(call SIM_OUT,$@) -- signoff sim $(CONFIG) $@ --corner tt --out $(call SIM_OUT,$@)

# run the logic's reset test and its testbench around the models
logic:
	$(PYTHON) -m benches.logic

# take the logic through the stock OpenROAD flow and time it at the slow and fast libraries
flow:
	$(PYTHON) -m benches.flow

# draw the routed logic from the last flow run in build/flow
PYTHON_EXE ?= /opt/eda/bin/python3
logic-layout:
	$(PYTHON_EXE) flow/layout_plot.py --run "build/flow run on $$(git rev-parse --short HEAD)"

# lint the logic and read it as synthesis does
lint:
	verilator --lint-only -Wall rtl/maistep_ctrl.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/maistep_ctrl.sv; hierarchy -top maistep_ctrl; proc; check -assert"

# test the measurement code
unit:
	$(PYTHON) -m pytest -q tests

# run every row at every corner
signoff:
	$(FOLLOW) build/signoff/maistep -- signoff run $(CONFIG) --out build/signoff/maistep

# rerun every row with doubled wire loads and compare it with the last sign-off run
wire-loads:
	@status=0; $(FOLLOW) build/signoff/wire_loads -- signoff run $(CONFIG) -D cwire=0.3f --out build/signoff/wire_loads \
	    || status=$$?; \
	$(PYTHON) -m benches.wire_loads signoff/maistep.limits.toml build/signoff/maistep/spec/values.csv \
	    build/signoff/wire_loads/spec/values.csv > build/wire_loads.md && cat build/wire_loads.md; exit $$status

# redraw the plots from the last typical-corner runs of the loop, bands (25 C, 0.70 V), budget and model benches
plots:
	$(PYTHON) -m benches.plots build/signoff/maistep.sim.loop/spec/loop/tt doc/plots/lock_tt.png
	$(PYTHON) -m benches.tuning_plot build/signoff/maistep.sim.bands/spec/bands/tt_temp_25.0_vdd_0.7 doc/plots/tuning_tt.png
	$(PYTHON) -m benches.noise_plot build/signoff/maistep.sim.budget/spec/budget/tt doc/plots/phase_noise_tt.png
	$(PYTHON) -m benches.lock_plot build/signoff/maistep.sim.model/spec/model/tt doc/plots/lock_model_tt.png

# run the bands bench at 25 C and 0.70 V for the tuning plot
tuning:
	$(FOLLOW) $(call SIM_OUT,bands) -- signoff sim $(CONFIG) bands --corner tt --at temp=25 --at vdd=0.70 \
	    --out $(call SIM_OUT,bands)

# estimate the area from the schematic cells and the logic's routed core area (LOGIC_UM2, LOGIC_RUN)
area:
	$(PYTHON) -m benches.area doc/area.md --logic-um2 "$(LOGIC_UM2)" --logic-run "$(LOGIC_RUN)"

# run each block's shortest bench once at the corner crossings, outside CI (doc/crossings.md)
CROSSING_BENCHES := model bands divider spur duty ripple supply
crossings: $(CELLS)
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "crossings: $$bench at slow and cold, and fast and hot at low supply"; \
	  $(FOLLOW) build/crossings/slow_cold/$$bench -- signoff sim $(CONFIG) $$bench --corner ss_hot --at temp=-20 \
	      --out build/crossings/slow_cold/$$bench || status=1; \
	  $(FOLLOW) build/crossings/fast_hot_low_supply/$$bench -- signoff sim $(CONFIG) $$bench --corner ff_cold \
	      --at temp=110 --at vdd=0.665 --out build/crossings/fast_hot_low_supply/$$bench || status=1; \
	  echo "crossings: $$bench with the passives against the transistors"; \
	  $(FOLLOW) build/crossings/ss_passives_low/$$bench -- signoff sim benches/crossings.toml $$bench \
	      --corner ss_passives_low --out build/crossings/ss_passives_low/$$bench || status=1; \
	  $(FOLLOW) build/crossings/ff_passives_high/$$bench -- signoff sim benches/crossings.toml $$bench \
	      --corner ff_passives_high --out build/crossings/ff_passives_high/$$bench || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# list what failed outside the open list last, where a short log shows it
test: unit lint
	@status=0; $(FOLLOW) build/signoff/maistep -- signoff run $(CONFIG) --out build/signoff/maistep || status=$$?; \
	$(MAKE) --no-print-directory pending failed; exit $$status

failed:
	@echo "Failed items not on the open list:"
	@$(PYTHON) -c 'import json; report = json.load(open("build/signoff/maistep/report.json")); \
	items = [(check, item) for check, result in report["checks"].items() for item in result["items"] \
	         if item["status"] in ("fail", "error") and not item.get("pending")]; \
	[print("%s: %s %s: %s" % (check, item["name"], item["status"], item.get("text", ""))) for check, item in items]; \
	print("none" if not items else "%d in all" % len(items)); print("verdict:", report["verdict"])'

clean:
	rm -rf build
