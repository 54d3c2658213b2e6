SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/lesgain.toml
CORNER ?= tt

LOGIC_VVP := build/logic/lesgain_cosim.vvp
LOGIC_SOURCES := rtl/lesgain_cosim.sv rtl/lesgain_logic.sv

.PHONY: all channel logic netlists layout layout-images test pytest signoff pending clean

all: channel

channel: logic
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

logic: $(LOGIC_VVP)

$(LOGIC_VVP): $(LOGIC_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s lesgain_cosim -o $@ $(LOGIC_SOURCES)

netlists:
	python3 tools/cdac_netlist.py

# drawn cells; the GDS is built here and never committed
PYTHON_EXE ?= python3
LAYOUT_CELLS := lesgain_bias lesgain_driver_unity lesgain_driver_hg

layout:
	$(PYTHON_EXE) layout/lesgain_cells.py build/gds $(LAYOUT_CELLS)

layout-images: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) layout/render.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# every configuration, whole; an open row stands in signoff/pending
signoff: logic
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
