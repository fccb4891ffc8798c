# Huaro build and test
SIGNOFF ?= signoff
CONFIG := signoff/huaro.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/huaro_sequencer.sv rtl/huaro_readout.sv rtl/huaro_logic.sv
COSIM := build/rtl/huaro_cosim.vvp

.PHONY: all rtl convert test test-figures test-logic signoff full clean

all: convert

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/huaro_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s huaro_cosim $^

build/tests/readout_tb.vvp: $(RTL) tests/logic/readout_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s readout_tb $^

# main job: one conversion at the typical corner, printing the code and the phase it reads
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

test-figures:
	python3 -m unittest discover -s tests -p 'test_*.py'

test-logic: build/tests/readout_tb.vvp
	vvp -n $<

signoff: rtl
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: rtl test-figures test-logic signoff

# every transistor bench at every corner and sample, about four hours on eight cores
full: rtl
	$(SIGNOFF) run full/huaro.toml --out build/signoff/full

clean:
	rm -rf build spec
