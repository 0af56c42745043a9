IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG = signoff/steer.toml
ARRAY_CONFIG = signoff/steer_array.toml
# enough workers that the nine dac runs share the cores in one wave
JOBS ?= 12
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

# the drawn array
layout: build/steer_array.gds

build/steer_array.gds: layout/steer_array.py spice/steer_cell.spice
	$(PYTHON) layout/steer_array.py --out $@

# the extracted array with its parallel fingers merged, which the drawn configuration simulates
pex: build/pex/steer_array.spice

build/pex/steer_array.spice: build/steer_array.gds spice/steer_array.spice layout/merge_fingers.py
	signoff extract $(ARRAY_CONFIG) -D pex= steer_array
	$(PYTHON) layout/merge_fingers.py build/extracted/steer_array.spice --out $@

# a picture of the array for the documents
picture: doc/layout.png

doc/layout.png: build/steer_array.gds layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/picture.py

# the sequencer routed and timed by the flow bench, and a picture of its layout
FLOW_GDS = build/flow/orfs/results/sky130hd/steer_seq/base/6_final.gds
flow:
	$(PYTHON) bench/flow.py

seq_picture: doc/seq_layout.png

doc/seq_layout.png: $(FLOW_GDS) layout/picture.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=500 -r layout/picture.py

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# the dac bench at the typical corner, plots of its levels and cell errors; it runs on the
# extracted array, so the extraction is built first
dac: deps all pex
	signoff sim $(CONFIG) dac --corner tt --samples 0
	$(PYTHON) -m model.plots levels $(DAC_RUN)/levels.txt build/dac_levels.png
	$(PYTHON) -m model.plots cells $(DAC_RUN)/cell_errors.txt build/cell_errors.png

# the model's output spectrum at one corner and mismatch sample, for the documents
SPECTRUM_CORNER ?= ss_cold
SPECTRUM_SAMPLE ?= 1
SPECTRUM_RUN = build/signoff/steer.sim.model/spec/model/$(SPECTRUM_CORNER)_sample_$(SPECTRUM_SAMPLE)
spectrum: deps all pex
	signoff sim $(CONFIG) model --corner $(SPECTRUM_CORNER) --samples 3 -j 3
	$(PYTHON) -m model.plots spectrum $(SPECTRUM_RUN)/spectrum.npy doc/spectrum.png

# the datasheet's plots from the run folders of one whole signoff run, each at its worst
# corner and sample
RUN ?= build/signoff/steer
plots: deps picture
	$(PYTHON) -m model.plots datasheet $(RUN) doc

# the shortest bench of each block at the crossed corners, once, outside CI
CROSSED_CORNERS = ss_hot ff_cold ff_hot_low ss_cold_passive_low ff_hot_passive_high \
	sf_1v62_hot fs_1v62_hot sf_1v62_cold fs_1v62_cold sf_1v98_hot fs_1v98_hot sf_1v98_cold fs_1v98_cold
crossed: all
	for corner in $(CROSSED_CORNERS); do \
		signoff sim bench/crossed.toml cellop --corner $$corner --schematic; \
		signoff sim bench/crossed.toml calloop --corner $$corner; \
		signoff sim bench/crossed.toml driver --corner $$corner; \
		signoff sim bench/crossed.toml droop --corner $$corner; \
		signoff sim bench/crossed.toml startup --corner $$corner; \
	done 2>&1 | tee build/crossed.log

unit:
	$(PYTHON) -m pytest -q tests

# the array's own configuration signs off its drawing and extraction first
signoff: all pex
	signoff run $(ARRAY_CONFIG) -j 2 | tee build/signoff_array.log
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log
	@tail -n 1 build/signoff_array.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: unit signoff

clean:
	rm -rf build

.PHONY: all deps seq streams gmid layout pex picture flow seq_picture dac spectrum plots crossed unit signoff test clean
