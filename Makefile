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

.PHONY: tran corners slew test signoff cal vco-layout vco-lvs vco-pex vco-plot jtf step datasheet

tran: vco-layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

slew: vco-layout
	signoff sim $(CONFIG) slew --corner $(CORNER)

corners: vco-layout
	signoff run $(CONFIG)

signoff: corners

test:
	$(PYTHON) -m pytest -q tests

# The model bench measures its parameters at the corner and calibrates; jtf and step rerun its model.
# signoff sim exits non-zero when any row of the bench misses, so the calibration's own log decides.
cal: vco-layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model/$(CORNER) \
	  || echo "make cal: a row of the model bench missed or a run failed (see above); the calibration is read from its log"
	$(PYTHON) scripts/sweep.py cal build/model/$(CORNER)/spec/model/$(CORNER)
	echo $(CORNER) > build/model/last_corner

$(MODEL_RUN)/params.txt:
	$(MAKE) cal CORNER=$(MODEL_CORNER)

jtf: $(MODEL_RUN)/params.txt
	$(PYTHON) scripts/sweep.py jtf $(MODEL_RUN) --amp $(subst UI,,$(AMP)) --csv $(MODEL_DIR)/jtf.csv --png $(MODEL_DIR)/jtf.png

step: $(MODEL_RUN)/params.txt
	$(PYTHON) scripts/sweep.py step $(MODEL_RUN) --step $(subst UI,,$(STEP)) --csv $(MODEL_DIR)/step.csv --png $(MODEL_DIR)/step.png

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
