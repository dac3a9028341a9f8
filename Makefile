# virefbyte: benches, tests and sign-off
CORNER ?= tt
CHANNEL ?= long
CONFIG := signoff/virefbyte.toml
PYTHON ?= python3

.PHONY: test lane strobe vref legs signoff figures clean

test:
	$(PYTHON) -m pytest -q tests

lane:
	LANE_CHANNEL=$(CHANNEL) signoff sim $(CONFIG) lane --corner $(CORNER)

strobe:
	signoff sim $(CONFIG) strobe --corner $(CORNER)

vref:
	signoff sim $(CONFIG) vref --corner $(CORNER)

legs:
	signoff sim $(CONFIG) legs --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

# doc/figures/eye_tt_long.png is the eye.png that `make lane CORNER=tt` leaves in its run folder
figures:
	$(PYTHON) -m model.channel --plot doc/figures/channel_loss.png

clean:
	rm -rf build .pytest_cache
