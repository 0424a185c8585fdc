PYTHON ?= python3
PULSE_RUN = build/signoff/diecoa.sim.pulse/spec/pulse/tt
MODEL_RUN ?= build/signoff/diecoa/spec/model/tt

.PHONY: all deps gmid cells layout model layout-plot sizes test pulse signoff crossings records clean

all: deps gmid cells layout model

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

gmid: build/gmid/nmos.csv

build/gmid/nmos.csv: sizing/gmid.py
	$(PYTHON) sizing/gmid.py --out build/gmid

cells: cells/feedback.sp

cells/feedback.sp: cells/feedback.py
	$(PYTHON) cells/feedback.py

layout: build/gds/input_stage.gds

build/gds/input_stage.gds: layout/input_stage.py cells/input_stage.sp build/deps.stamp
	$(PYTHON) layout/input_stage.py --netlist cells/input_stage.sp --out $@

model: build/model/diecoa.osdi

build/model/diecoa.osdi: model/diecoa.va
	mkdir -p build/model
	openvaf $< -o $@

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/input_stage.gds doc/input_stage_layout.png

sizes: gmid
	$(PYTHON) sizing/size.py

test: all
	$(PYTHON) -m pytest -q tests

pulse: all
	signoff sim signoff/diecoa.toml pulse --corner tt
	$(PYTHON) -m diecoa.plot $(PULSE_RUN)/pulse.txt doc/pulse_tt.png

signoff: all
	signoff run signoff/diecoa.toml

crossings: all
	$(PYTHON) -m diecoa.crossings

records: all
	$(PYTHON) -m diecoa.records $(MODEL_RUN)

clean:
	rm -rf build
