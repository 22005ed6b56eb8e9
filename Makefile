# Pretrack build

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/src
CELLS := diff_pair ptap_ring current_mirror latch_pair resistor_array nwell_ring
VARIANTS := diff_pair_min current_mirror_1to1 latch_pair_min resistor_array_parallel \
  resistor_array_string resistor_array_wide ptap_ring_wide
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout netlist pictures test wirecheck layoutcheck signoff clean

all: layout netlist

layout:
	$(PYTHON) -m pretrack.build --build build $(CELLS) $(VARIANTS)

netlist:
	bash scripts/netlist.sh

pictures: layout
	for cell in $(CELLS); do \
	  klayout -zz -r scripts/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest

layoutcheck:
	$${PYTHON_EXE:-python3} -m pretrack.layoutcheck $(CELLS:%=build/gds/%.gds) $(VARIANTS:%=build/gds/%.gds)

wirecheck:
	$(PYTHON) -m pretrack.wirecheck ptap_ring
	$(PYTHON) -m pretrack.wirecheck nwell_ring
	$(PYTHON) -m pretrack.wirecheck ptap_ring_wide --schematic build/cells/ptap_ring_wide.spice

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
