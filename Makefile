PYTHON ?= python3
PULSE_RUN = build/signoff/diecoa.sim.pulse/spec/pulse/tt
RUN ?= build/signoff/diecoa/spec
RUN_NAME ?= $(shell git rev-parse --short HEAD)
NETLIST ?= input stage, mirrors, output stage and trim DAC extracted
SCHEMATIC_RUN ?= build/schematic
SCHEMATIC_NAME ?= $(RUN_NAME)
# empty: the noise figure reads RUN; else a spec folder, {corner} for one a corner
NOISE_RUN ?=
NOISE_NAME ?= $(RUN_NAME)
AMBIENT = 0.1u,0.3u,0.5u,1u,1.5u,2u
AMBIENT_CORNERS ?= tt,slow_cold,fast_hot
AMBIENT_RUN = build/ambient

MODEL_RUN ?= build/signoff/diecoa/spec/model/tt
RUNS ?= build/signoff

.PHONY: all deps gmid cells layout model layout-plot sizes test pulse signoff crossings figures schematic ambient records characteristics clean

all: deps gmid cells layout model

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

gmid: build/gmid/nmos.csv

build/gmid/nmos.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out build/gmid

cells: cells/feedback.sp cells/trim_dac.sp

cells/%.sp: cells/%.py
	$(PYTHON) $<

DRAWN = input_stage mirrors output_stage trim_dac

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/drawing.py cells/%.sp build/deps.stamp
	$(PYTHON) layout/$*.py --netlist cells/$*.sp --out $@

model: build/model/diecoa.osdi

build/model/diecoa.osdi: model/diecoa.va
	mkdir -p build/model
	openvaf $< -o $@

layout-plot: layout
	for block in $(DRAWN); do $(PYTHON) layout/plot.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

sizes: gmid
	$(PYTHON) sizing/size.py

test: all
	$(PYTHON) -m pytest -q tests

pulse: all
	signoff sim signoff/diecoa.toml pulse --corner tt
	$(PYTHON) -m diecoa.plot $(PULSE_RUN)/pulse.txt build/pulse_tt.png

signoff: all
	signoff run signoff/diecoa.toml

figures:
	$(PYTHON) -m diecoa.figures $(RUN) doc --run-name "$(RUN_NAME)" --netlist "$(NETLIST)" \
		--schematic-run $(SCHEMATIC_RUN)/spec --schematic-name "$(SCHEMATIC_NAME)" \
		$(if $(NOISE_RUN),--noise-run '$(NOISE_RUN)' --noise-name "$(NOISE_NAME)")

# the pulse and loop benches at tt on the schematics, for the figure beside the extracted run
schematic: all
	signoff sim signoff/diecoa.toml pulse loop --corner tt --schematic -j 2 --out $(SCHEMATIC_RUN)

# six runs a corner, six side by side, about ten minutes for the three corners
ambient: all
	signoff sim signoff/diecoa.toml pulse --corner $(AMBIENT_CORNERS) -j 6 --at ambient=$(AMBIENT) --out $(AMBIENT_RUN)
	$(PYTHON) -m diecoa.ambient $(AMBIENT_RUN)/spec doc/settling_ambient.csv --run-name "$(RUN_NAME)" \
		--corners $(AMBIENT_CORNERS)

crossings: all
	$(PYTHON) -m diecoa.crossings

characteristics:
	$(PYTHON) -m diecoa.datasheet --runs $(RUNS) --run-name "$(RUN_NAME)"

records: all
	$(PYTHON) -m diecoa.records $(MODEL_RUN)

clean:
	rm -rf build
