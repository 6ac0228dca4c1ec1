BUILD := build
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl netlists demo test crossings clean layout layout-png extract-rc datasheet seq flow flow-png

all: rtl netlists layout

rtl: $(BUILD)/rtl/rq_seq.vvp $(BUILD)/rtl/model_frame.vvp

$(BUILD)/rtl/rq_seq.vvp: rtl/rq_seq.sv rtl/rq_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s rq_seq_cosim -o $@ $^

$(BUILD)/rtl/model_frame.vvp: benches/model_frame.sv model/rq_channel_rnm.sv rtl/rq_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s model_frame -o $@ $^

netlists: cells/rq_channel.spice sim/rq_seq_bridge.spice

cells/rq_channel.spice sim/rq_seq_bridge.spice: runquil/gen.py
	$(PYTHON) -m runquil.gen

demo: rtl layout
	$(PYTHON) -m runquil.demo

# The datasheet from a finished sign-off's runs, with its own droop-curve and noise
# benches and the pair bench's nominal runs first: make datasheet RUN=build/signoff RUN_NAME="G, .ci/run on a clean clone of ..."
RUN ?= $(BUILD)/signoff
# The pair bench with nominal devices at each corner at its own temperature, as in
# signoff/runquil.limits.toml (the datasheet checks the folder names against it): the
# sign-off runs the pair bench at these corners with mismatch seeds only.
PAIR_NOMINAL := tt:27 ss_cold:0 ff_hot:85

datasheet: layout
	@test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the run, e.g. RUN_NAME=\"G, .ci/run on a clean clone of ...\"" >&2; exit 1; }
	signoff sim signoff/runquil.toml droop_curve --corner tt --at temp=85
	signoff sim signoff/runquil.toml noise --corner tt
	for run in $(PAIR_NOMINAL); do \
	  signoff sim signoff/runquil.toml pair --corner $${run%:*} --samples 0 --at temp=$${run#*:} \
	    --out $(BUILD)/signoff/runquil.sim.pair_nominal/$${run%:*} || exit 1; \
	done
	$(PYTHON) -m runquil.datasheet $(RUN) "$(RUN_NAME)"

test: rtl
	$(PYTHON) -m pytest -q tests

layout: $(BUILD)/layout/rq_narray.gds

# Magic writes the GDS with the generated device cells in it; no .mag is kept
$(BUILD)/layout/rq_narray.gds: layout/rq_narray.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) layout/rq_narray.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@ || { tail $(BUILD)/layout/magic.log; exit 1; }

layout-png: $(BUILD)/layout/rq_narray.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$(BUILD)/layout/rq_narray.gds -rd png=doc/plots/rq_narray_layout.png

# the sequencer's testbench around the model and its reset test, in Icarus
seq:
	$(PYTHON) -m runquil.seq

# the sequencer through the stock OpenROAD flow, in build/flow
flow:
	$(PYTHON) -m runquil.flow

flow-png: layout/render.py
	test -s $(BUILD)/flow/results/sky130hd/rq_seq/base/6_final.gds || $(MAKE) flow
	klayout -zz -r layout/render.py -rd whole=1 -rd layers=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp \
	  -rd gds=$(BUILD)/flow/results/sky130hd/rq_seq/base/6_final.gds -rd png=doc/plots/rq_seq_routed.png

# The pair bench at tt, nominal devices, at 27 C and at 85 C, with the array extracted with
# wire resistance and without it, and the shift of the held currents and the mismatch.
PAIR_FIGURES := i_n0_ua i_p0_ua qmis_pct

extract-rc: layout
	signoff sim layout/rc.toml pair --corner tt --samples 0
	signoff sim signoff/runquil.toml pair --corner tt --samples 0
	@for run in tt tt_temp_85; do for figure in $(PAIR_FIGURES); do \
	  c=$$(awk -v name=$$figure '$$1 == name && $$2 == "=" { print $$3; exit }' $(BUILD)/signoff/runquil.sim.pair/spec/pair/$$run/command.log); \
	  rc=$$(awk -v name=$$figure '$$1 == name && $$2 == "=" { print $$3; exit }' $(BUILD)/signoff/rc.sim.pair/spec/pair/$$run/command.log); \
	  test -n "$$c" -a -n "$$rc" || { echo "$$figure is missing from the pair run $$run" >&2; exit 1; }; \
	  awk -v run=$$run -v name=$$figure -v c=$$c -v rc=$$rc \
	    'BEGIN { printf "%-10s %-9s C only %-10s RC %-10s shift %+.4g\n", run, name, c, rc, rc - c }'; \
	done; done

# each block's shortest bench at the crossed corners, outside the sign-off
CROSSINGS := ss_cold_hv ss_hot ff_hot_lv ff_cold ff_hot_rc_high ss_cold_rc_low
CROSSING_BENCHES := ls bias ncell pcell outstage idac stab pair startup

crossings: rtl layout
	mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/runquil.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 \
	    > $(BUILD)/crossings/$$corner.txt 2>&1; \
	  signoff sim crossings/rq_narray.toml narray --corner $$corner >> $(BUILD)/crossings/$$corner.txt 2>&1; \
	done

clean:
	rm -rf $(BUILD)
