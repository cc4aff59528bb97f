# tb_streams: tl_prbs into tl_gray from reset, writing the plane streams and the words.
#   make -C tb/streams                      Icarus, 12 words, into build/streams/
#   make -C tb/streams WORDS=130            more words
#   make -C tb/streams SIM=verilator        Verilator (--binary --timing) instead of Icarus
#   make -C tb/streams WAVES=1              also dump build/streams/tb_streams.vcd
#   make -C tb/streams clean

REPO    := ../..
BUILD   ?= $(REPO)/build/streams
SIM     ?= icarus
WORDS   ?= 12
WAVES   ?= 0

SOURCES := $(REPO)/rtl/tl_prbs.sv $(REPO)/rtl/tl_gray.sv tb_streams.sv
PLUSARGS := +words=$(WORDS) +out=$(BUILD)/planes.txt +words_out=$(BUILD)/words.txt
ifeq ($(WAVES),1)
PLUSARGS += +vcd=$(BUILD)/tb_streams.vcd
endif

.PHONY: run clean

ifeq ($(SIM),icarus)
run: $(BUILD)/tb.vvp
	vvp -n $(BUILD)/tb.vvp $(PLUSARGS)

$(BUILD)/tb.vvp: $(SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -o $@ $(SOURCES)
else ifeq ($(SIM),verilator)
run: $(BUILD)/obj/Vtb_streams
	$(BUILD)/obj/Vtb_streams $(PLUSARGS)

$(BUILD)/obj/Vtb_streams: $(SOURCES) | $(BUILD)
	verilator --binary --timing --trace -Wall -Wno-fatal -O1 --top-module tb_streams -Mdir $(BUILD)/obj $(SOURCES)
else
run:
	@echo "SIM=$(SIM): use icarus or verilator" >&2; exit 1
endif

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
