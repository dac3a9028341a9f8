# virefbyte: benches, tests and sign-off
CORNER ?= tt
CHANNEL ?= long
SETTING ?= $(CHANNEL)
FORM ?= held
CONFIG := signoff/virefbyte.toml
PYTHON ?= python3
SIGNOFF_BUILD ?= build/signoff
LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: deps test lane read tx decap strobe_trim trim_decode deskew logic scan ser_timing strobe vref legs zq zq_comp offset model pda train reset lint cells flow crossings lane-accuracy signoff figures layout layout-figure datasheet clean

# the pinned Python packages; pip leaves a satisfied pin alone, so this costs seconds once installed
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

lane:
	LANE_CHANNEL=$(CHANNEL) LANE_SETTING=$(SETTING) LANE_FORM=$(FORM) signoff sim $(CONFIG) lane --corner $(CORNER)

tx:
	signoff sim $(CONFIG) tx --corner $(CORNER)

ser_timing:
	signoff sim $(CONFIG) ser_timing --corner $(CORNER)

strobe:
	signoff sim $(CONFIG) strobe --corner $(CORNER)

vref:
	signoff sim $(CONFIG) vref --corner $(CORNER)

decap:
	signoff sim $(CONFIG) decap --corner $(CORNER)

strobe_trim:
	signoff sim $(CONFIG) strobe_trim --corner $(CORNER)

trim_decode:
	signoff sim $(CONFIG) trim_decode --corner $(CORNER)

deskew:
	signoff sim $(CONFIG) deskew --corner $(CORNER)

legs:
	signoff sim $(CONFIG) legs --corner $(CORNER)

zq:
	signoff sim $(CONFIG) zq --corner $(CORNER)

zq_comp:
	signoff sim $(CONFIG) zq_comp --corner $(CORNER)

offset:
	signoff sim $(CONFIG) offset --corner $(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# the pda bench carries no row, so its whole printout is shown from the run folder
pda:
	PDA_CHANNEL=$(CHANNEL) PDA_SETTING=$(SETTING) signoff sim $(CONFIG) pda --corner $(CORNER)
	@cat build/signoff/virefbyte.sim.pda/spec/pda/$(CORNER)/command.log

logic:
	signoff sim $(CONFIG) logic --corner tt

# Vref and the strobe trim trained by byte_ctrl around the model lane at CORNER, write and read launch
train:
	signoff sim $(CONFIG) train --corner $(CORNER)

# the same with the two-dimensional scan read back through the register port, plotted for the datasheet
scan:
	TRAIN_SCAN=1 signoff sim $(CONFIG) train --corner $(CORNER)
	cp build/signoff/virefbyte.sim.train/spec/train/$(CORNER)/scan_write.png doc/figures/scan_write_$(CORNER).png
	cp build/signoff/virefbyte.sim.train/spec/train/$(CORNER)/scan_read.png doc/figures/scan_read_$(CORNER).png

read:
	LANE_FORM=$(FORM) signoff sim $(CONFIG) read --corner $(CORNER)

# The held write and read lanes at CORNER against LANE_FORM=reference (the held form before the
# static inverters, shared clocks and options, at default tolerances), four runs side by side.
# Outside CI: it costs about four lanes.
ACCURACY ?= build/accuracy
lane-accuracy: layout
	@mkdir -p $(ACCURACY); status=0; \
	for bench in lane read; do for form in reference held; do \
	  ( LANE_FORM=$$form signoff sim $(CONFIG) $$bench --corner $(CORNER) --out $(ACCURACY)/$$bench-$$form-$(CORNER) \
	    > $(ACCURACY)/$$bench-$$form-$(CORNER).out 2>&1 || echo "$$bench $$form failed, see $(ACCURACY)/$$bench-$$form-$(CORNER).out" ) & \
	done; done; wait; \
	for bench in lane read; do \
	  $(PYTHON) benches/lane_accuracy.py $(ACCURACY)/$$bench-reference-$(CORNER)/spec/$$bench/$(CORNER) \
	    $(ACCURACY)/$$bench-held-$(CORNER)/spec/$$bench/$(CORNER) > $(ACCURACY)/$$bench-$(CORNER).txt 2>&1 \
	    || status=1; cat $(ACCURACY)/$$bench-$(CORNER).txt; \
	done; exit $$status

reset:
	signoff sim $(CONFIG) reset --corner tt

# byte_logic is the placed top; byte_ctrl stays a top of its own for the logic bench
lint:
	verilator --lint-only -Wall rtl/*.sv --top-module byte_logic
	yosys -q -p "read_slang rtl/*.sv --top byte_logic; hierarchy -check -top byte_logic; synth -top byte_logic; check -assert"
	verilator --lint-only -Wall rtl/*.sv --top-module byte_ctrl
	yosys -q -p "read_slang rtl/*.sv --top byte_ctrl; hierarchy -check -top byte_ctrl; synth -top byte_ctrl; check -assert"

# byte_logic through OpenROAD-flow-scripts in build/flow, on FLOW_THREADS threads (4 by default)
flow:
	$(PYTHON) benches/flow.py --work build/flow

# standard cells after a Yosys mapping to the kit's typical Liberty, each top flattened
cells:
	@for top in byte_ctrl "tx_gearbox -G LANES=10" rx_gearbox byte_logic; do \
	  yosys -p "read_slang rtl/*.sv --top $$top; synth -top $${top%% *} -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; stat -liberty $(LIBERTY)" \
	  | grep -E "^=== |cells$$|dfrbpq"; done

crossings:
	$(PYTHON) benches/crossings.py

# every configuration in signoff/, after the sampler's layout that both read; one that fails
# does not stop the others, but fails the target
signoff: deps layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# doc/figures/eye_tt_long.png is the eye.png that `make lane CORNER=tt` leaves in its run folder
figures:
	$(PYTHON) -m model.channel --plot doc/figures/channel_loss.png

# the sampler's layout, drawn from the kit's PCells by the klayout Python module
layout:
	$(PYTHON_EXE) layout/sampler.py

layout-figure: layout
	$(PYTHON_EXE) layout/figure.py

# doc/datasheet.rst, its figures and the README's results table from the runs of both configurations in SIGNOFF_BUILD
datasheet:
	$(PYTHON) doc/datasheet.py --build $(SIGNOFF_BUILD)

clean:
	rm -rf build .pytest_cache
