# trimlevel: one Makefile drives the work. `make lane` and `make check` are the two commands.
SHELL := /bin/bash
PY    := .venv/bin/python
export MPLCONFIGDIR := $(CURDIR)/build/mpl
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv lane lane-ideal check test signoff-run pending channel channel-check streams clean

all: check

# The Python environment, pinned (requirements.txt); made on first use.
venv: .venv/.stamp
.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The main job: the transistor lane at the typical corner; prints its figures, writes docs/eye_tt.png.
lane: venv
	signoff sim signoff/trimlevel.toml lane --corner tt

# The behavioural stand-in of the slice through the same channel and receiver (bench only).
lane-ideal: venv
	$(PY) benches/lane.py --stage ideal --out build/lane_ideal --plot build/lane_ideal/eye.png

# The channel netlist is generated; CI regenerates it and compares.
channel: venv
	$(PY) -m tl.channel channel/params.toml channel/channel.spice
channel-check: venv
	$(PY) -m tl.channel --check channel/params.toml channel/channel.spice

# The 64 plane streams from the logic, for a look (the lane bench makes its own).
streams:
	mkdir -p build/streams
	iverilog -g2012 -o build/streams/tb.vvp rtl/tl_prbs.sv rtl/tl_gray.sv tb/streams/tb_streams.sv
	cd build/streams && vvp -n tb.vvp +words=12 +out=planes.txt +words_out=words.txt > /dev/null

# The tests: pytest, then signoff on every configuration, then the open items.
check: venv channel-check test signoff-run pending

test: venv
	$(PY) -m pytest -q tests

signoff-run:
	@set -e; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -1 build/signoff-$$(basename $$c .toml).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "== signoff/pending (every row, cell and fault not met or not built yet)"
	@cat signoff/pending

clean:
	rm -rf build

# Block benches of the mux path (tx_sel8, tx_c2c, tx_latch, tx_sel4, tx_mux4, tx_ckbuf), one
# after another at one corner: make blocks-mux CORNER=ff (default tt).
CORNER ?= tt
MUX_BENCHES := blk_sel8 blk_c2c blk_latch blk_sel4 blk_mux4 blk_ckbuf
.PHONY: blocks-mux
blocks-mux:
	@set -e; for b in $(MUX_BENCHES); do \
	  echo "== $$b $(CORNER)"; \
	  signoff sim signoff/trimlevel.toml $$b --corner $(CORNER); \
	done
