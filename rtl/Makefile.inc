IVERILOG ?= iverilog

SEQUENCER_SOURCES := rtl/ook_sequencer_cosim.sv rtl/ook_sequencer.sv

.PHONY: rtl
rtl: build/rtl/ook_sequencer.vvp

build/rtl/ook_sequencer.vvp: $(SEQUENCER_SOURCES) rtl/Makefile.inc
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ook_sequencer_cosim -o $@ $(SEQUENCER_SOURCES)
