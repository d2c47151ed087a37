# buttresslock: HD-SDI slew-PLL re-timer on SKY130

CORNER ?= tt_1v80_27
CONFIG := signoff/retimer.toml
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: tran corners slew test signoff cal vco-layout vco-lvs vco-pex jtf step datasheet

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

build/layout/vco.gds: layout/vco.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl < /dev/null

vco-lvs: vco-layout
	signoff run signoff/vco.toml --only drc,lvs

vco-pex: vco-layout
	signoff extract signoff/vco.toml vco

datasheet:
	@echo "make datasheet: the datasheet's curves come with the model and the drawn VCO, not built yet" >&2; exit 2
