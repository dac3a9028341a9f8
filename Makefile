# virefbyte: benches, tests and sign-off
CORNER ?= tt
CHANNEL ?= long
CONFIG := signoff/virefbyte.toml
PYTHON ?= python3

.PHONY: test lane strobe vref signoff figures clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	LANE_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) lane --corner $(CORNER)

strobe:
	signoff sim $(CONFIG) strobe --corner $(CORNER)

vref:
	signoff sim $(CONFIG) vref --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

figures:
	$(PYTHON) -m model.channel --plot doc/figures/channel_loss.png

clean:
	rm -rf build .pytest_cache
