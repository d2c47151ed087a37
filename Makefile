# buttresslock: HD-SDI slew-PLL re-timer on SKY130

CORNER ?= tt_1v80_27
CONFIG := signoff/retimer.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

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

# Not built yet: each stops with the reason.
cal jtf step:
	@echo "make $@: the real-number model and the calibration logic are not built yet" >&2; exit 2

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

datasheet:
	@echo "make datasheet: the datasheet's curves come with the model and the drawn VCO, not built yet" >&2; exit 2
