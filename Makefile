# buttresslock: HD-SDI slew-PLL re-timer on SKY130

CORNER ?= tt_1v80_27
CONFIG := signoff/retimer.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
AMP ?= 0.2UI
STEP ?= 0.5UI
# jtf and step run the model of the corner given, or else of the corner that make cal ran last.
LAST_CORNER := $(shell cat build/model/last_corner 2>/dev/null)
ifeq ($(origin CORNER),file)
MODEL_CORNER := $(or $(LAST_CORNER),$(CORNER))
else
MODEL_CORNER := $(CORNER)
endif
MODEL_DIR = build/model/$(MODEL_CORNER)
MODEL_RUN = $(MODEL_DIR)/spec/model/$(MODEL_CORNER)

.PHONY: tran corners slew test signoff cal model vco-layout vco-lvs vco-pex vco-plot jtf step datasheet

tran: vco-layout model
	signoff sim $(CONFIG) loop --corner $(CORNER)

slew: vco-layout model
	signoff sim $(CONFIG) slew --corner $(CORNER)

corners: vco-layout model
	signoff run $(CONFIG)

signoff: corners

test:
	$(PYTHON) -m pytest -q tests

# The model bench measures its parameters at the corner and calibrates; jtf and step rerun its model.
# signoff sim exits non-zero when any row of the bench misses, so the calibration's own log decides.
# With RUN=build/signoff/retimer, cal takes the model bench's run of the corner from that sign-off
# run (make corners) instead of simulating it again.
cal: vco-layout model
ifeq ($(RUN),)
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) \
	  || echo "make cal: a row of the model bench missed or a run failed (see above); the calibration is read from its log"
else
	test -f $(RUN)/spec/model/$(CORNER)/command.log
	rm -rf build/model/$(CORNER) && mkdir -p build/model/$(CORNER)/spec/model
	cp -r $(RUN)/spec/model/$(CORNER) build/model/$(CORNER)/spec/model/
endif
	$(PYTHON) scripts/sweep.py cal build/model/$(CORNER)/spec/model/$(CORNER)
	echo $(CORNER) > build/model/last_corner

$(MODEL_RUN)/params.txt:
	$(MAKE) cal CORNER=$(MODEL_CORNER)

jtf: $(MODEL_RUN)/params.txt model
	$(PYTHON) scripts/sweep.py jtf $(MODEL_RUN) --amp $(subst UI,,$(AMP)) --csv $(MODEL_DIR)/jtf.csv --png $(MODEL_DIR)/jtf.png

step: $(MODEL_RUN)/params.txt model
	$(PYTHON) scripts/sweep.py step $(MODEL_RUN) --step $(subst UI,,$(STEP)) --csv $(MODEL_DIR)/step.csv --png $(MODEL_DIR)/step.png

# The loop model and the calibration FSM, verilated once for every bench and make target that runs them
model: build/model_bin/obj/Vloop_model

build/model_bin/obj/Vloop_model: rtl/cal_fsm.sv model/loop_model.sv scripts/loop_model.py
	$(PYTHON) -m scripts.loop_model build build/model_bin

vco-layout: build/layout/vco.gds

# Magic reports a script error and still exits 0, so the recipe checks for the GDS it writes.
build/layout/vco.gds: layout/vco.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null
	test -s $@

# The layout plot in the datasheet, drawn from the GDS by KLayout's Python module
vco-plot: doc/vco_layout.png

doc/vco_layout.png: build/layout/vco.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

vco-lvs: vco-layout
	signoff run signoff/vco.toml --only drc,lvs

vco-pex: vco-layout
	signoff extract signoff/vco.toml vco

# From the last `make corners` (or CI) run in build/signoff/retimer
datasheet: doc/vco_layout.png
	$(PYTHON) scripts/datasheet.py
