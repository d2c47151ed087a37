# buttresslock: HD-SDI slew-PLL re-timer on SKY130

CORNER ?= tt_1v80_27
CONFIG := signoff/retimer.toml
PYTHON ?= python3

.PHONY: tran corners slew test signoff cal vco-layout vco-lvs vco-pex jtf step datasheet

tran:
	signoff sim $(CONFIG) loop --corner $(CORNER)

slew:
	signoff sim $(CONFIG) slew --corner $(CORNER)

corners:
	signoff run $(CONFIG)

signoff: corners

test:
	$(PYTHON) -m pytest -q tests

# Not built yet: each stops with the reason.
cal jtf step:
	@echo "make $@: the real-number model and the calibration logic are not built yet" >&2; exit 2

vco-layout vco-lvs vco-pex:
	@echo "make $@: the VCO core is not drawn yet" >&2; exit 2

datasheet:
	@echo "make datasheet: the datasheet's curves come with the model and the drawn VCO, not built yet" >&2; exit 2
