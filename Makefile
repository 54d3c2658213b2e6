SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/lesgain.toml
CORNER ?= tt

LOGIC_VVP := build/logic/lesgain_cosim.vvp
LOGIC_SOURCES := rtl/lesgain_cosim.sv rtl/lesgain_logic.sv

.PHONY: all channel logic model logic-bench netlists setup layout extracted layout-images flow test pytest signoff pending crossings clean

all: channel

# python packages of the measurement scripts, installed once
SETUP_STAMP := build/setup.stamp

setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	mkdir -p $(dir $@)
	python3 -m pip install --quiet -r requirements.txt
	touch $@

CHANNEL_OUT := build/channel-$(CORNER)

channel: logic extracted setup
	@echo "== channel bench at $(CORNER): the whole channel in ngspice with the logic in d_cosim, about 12 minutes on one core"
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER) --out $(CHANNEL_OUT)
	@echo "== the eight held levels"
	@SIGNOFF_DIR=$(CHANNEL_OUT)/spec/channel/$(CORNER) python3 -m lesgain.channel

logic: $(LOGIC_VVP)

$(LOGIC_VVP): $(LOGIC_SOURCES)
	@echo "== logic for d_cosim"
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s lesgain_cosim -o $@ $(LOGIC_SOURCES)

# the real-number model of the analog side around the logic, with its stimulus runner
MODEL_VVP := build/model/lesgain_model_run.vvp
MODEL_SOURCES := model/lesgain_noise.sv model/lesgain_pins_model.sv model/lesgain_driver_model.sv \
	model/lesgain_array_model.sv model/lesgain_comparator_model.sv model/lesgain_model.sv rtl/lesgain_logic.sv

model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES) model/lesgain_model_run.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-array -s lesgain_model_run -o $@ $^

# the logic's self-checking bench and its reset test around the model, in Icarus
logic-bench:
	bash benches/logic/run.sh

netlists:
	python3 tools/cdac_netlist.py

# drawn cells; the GDS is built here and never committed
PYTHON_EXE ?= python3
LAYOUT_CELLS := lesgain_bias lesgain_driver_unity lesgain_driver_hg

layout:
	@for cell in $(LAYOUT_CELLS); do \
		if [ -f layout/$$cell.py ]; then $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
		else $(PYTHON_EXE) layout/lesgain_cells.py build/gds $$cell || exit 1; fi; \
	done
	$(PYTHON_EXE) layout/head_contacts.py $(LAYOUT_CELLS:%=build/gds/%.gds)

# The channel's benches simulate the drawn cells from Magic's extraction with the
# parallel fingers and strips of each device merged, because finger by finger the
# loop bench ran past 30 minutes.
extracted: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell > /dev/null || exit 1; \
		python3 tools/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
		python3 tools/couplings.py build/extracted/$$cell.spice || exit 1; \
	done

layout-images: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) layout/render.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# the logic through the stock OpenROAD flow on sky130hd, about 6 minutes on two cores
flow:
	bash flow/run.sh

test: pytest signoff

pytest: setup
	python3 -m pytest -q tests

# every configuration, whole; an open row stands in signoff/pending
signoff: logic extracted
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build

# the specification's crossings, outside CI; every bench's figures land in build/crossings/log.txt
CROSSING_BENCHES := comparator cdac sampler shifter paths startup
CROSSING_CORNERS := ss_cold_dvdd_low ss_cold_avdd_high ff_hot_low ss_passives_low ff_passives_high

crossings: logic extracted setup
	mkdir -p build/crossings
	@git rev-parse --short HEAD > build/crossings/log.txt
	@status=0; for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "== $$corner: $$bench" | tee -a build/crossings/log.txt; \
			$(SIGNOFF) sim crossings/corners.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner-$$bench \
				> build/crossings/$$corner-$$bench.log 2>&1 || { status=1; echo "failed: $$bench" >> build/crossings/$$corner-$$bench.log; }; \
			tee -a build/crossings/log.txt < build/crossings/$$corner-$$bench.log; \
		done; \
	done; exit $$status

# datasheet: SNDR against level from a model run, its curves, and the per-corner table of a whole signoff run
WORKERS ?= 3
COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: sweep plots datasheet-table

sweep: setup
	@test -n "$(RUN)" || { echo "make sweep RUN=<model run folder>, for example build/run-model/spec/model/tt"; exit 1; }
	python3 -m lesgain.sweep $(RUN) --workers $(WORKERS)

plots: setup
	@test -n "$(RUN)" && test -n "$(SETTLE)" || { echo "make plots RUN=<model run folder> SETTLE=<settle run folder> COMMIT=<their commit>"; exit 1; }
	python3 -m lesgain.plots --model $(RUN) --settle $(SETTLE) --commit $(COMMIT)

# COMMIT names the commit that the signoff run was made at
datasheet-table:
	@test -n "$(VALUES)" || { echo "make datasheet-table VALUES=<spec/values.csv of a whole signoff run> COMMIT=<its commit>"; exit 1; }
	python3 tools/datasheet_table.py $(VALUES) --commit $(COMMIT)
