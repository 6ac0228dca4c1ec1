BUILD := build
PYTHON ?= python3

.PHONY: all rtl netlists demo test clean

all: rtl netlists

rtl: $(BUILD)/rtl/rq_seq.vvp

$(BUILD)/rtl/rq_seq.vvp: rtl/rq_seq.sv rtl/rq_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s rq_seq_cosim -o $@ $^

netlists: cells/rq_channel.spice sim/rq_seq_bridge.spice

cells/rq_channel.spice sim/rq_seq_bridge.spice: runquil/gen.py
	$(PYTHON) -m runquil.gen

demo: rtl
	$(PYTHON) -m runquil.demo

test: rtl
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
