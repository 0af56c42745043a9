IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/steer.toml
DAC_RUN = build/signoff/steer.sim.dac/spec/dac/tt

all: seq streams

seq: build/seq/steer_seq.vvp

build/seq/steer_seq.vvp: rtl/steer_seq.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s steer_seq -o $@ $<

streams:
	$(PYTHON) -m model.streams build/streams

gmid:
	$(PYTHON) gmid/make_tables.py

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the dac bench at the typical corner, its levels and a plot of them
dac: deps all
	signoff sim $(CONFIG) dac --corner tt --samples 0
	$(PYTHON) -m model.plot_levels $(DAC_RUN)/levels.txt build/dac_levels.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

clean:
	rm -rf build

.PHONY: all deps seq streams gmid dac unit signoff test clean
