# buttresslock: HD-SDI slew-PLL re-timer on SKY130

CORNER ?= tt_1v80_27
CONFIG := signoff/retimer.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
AMP ?= 0.2UI
STEP ?= 0.5UI
MODEL_DIR = build/model/$(CORNER)
MODEL_RUN = $(MODEL_DIR)/spec/model/$(CORNER)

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
cal: vco-layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_DIR)
	$(PYTHON) scripts/sweep.py cal $(MODEL_RUN)

$(MODEL_RUN)/params.txt:
	$(MAKE) cal CORNER=$(CORNER)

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
