# Pretrack build

PYTHON ?= python3
# Test workers, one for each core that this process may use
JOBS ?= $(shell nproc)
export PYTHONPATH := $(CURDIR)/src
PICTURES := diff_pair ptap_ring current_mirror latch_pair resistor_array nwell_ring cascode_pair \
            enable equalisers strobe_buffer slave_latch sr_latch cs_cap comparator
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout cells netlist prelayout pictures test wirecheck layoutcheck pairs budget signoff clean

all: layout netlist

layout:
	$(PYTHON) -m pretrack.build --build build

# The cells without the comparator, which a fault in a primitive may leave unroutable
cells:
	$(PYTHON) -m pretrack.build --build build --cells-only

netlist:
	bash scripts/netlist.sh

# Comparator schematic with the extracted primitives and a routing allowance
prelayout: layout
	cells=$$($(PYTHON) -m pretrack.prelayout --cells) && signoff extract signoff/primitives.toml $$cells
	$(PYTHON) -m pretrack.prelayout

pictures: layout
	for cell in $(PICTURES); do \
	  klayout -zz -r scripts/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

test:
	$(PYTHON) -m pytest -n $(JOBS) --durations=25

layoutcheck:
	$${PYTHON_EXE:-python3} -m pretrack.layoutcheck --build build

wirecheck:
	$(PYTHON) -m pretrack.wirecheck ptap_ring
	$(PYTHON) -m pretrack.wirecheck nwell_ring
	$(PYTHON) -m pretrack.wirecheck ptap_ring_wide --schematic build/cells/ptap_ring_wide.spice

pairs: layout
	cells="$$($(PYTHON) -m pretrack.pairs --list)" && signoff extract signoff/primitives.toml -j 2 $$cells
	cells="$$($(PYTHON) -m pretrack.pairs --list-own)" && signoff extract signoff/comparator.toml $$cells
	$(PYTHON) -m pretrack.pairs --all

# Wiring of the own cells against the comparator's budget
# Wiring of each own cell and of the whole comparator, which is judged less its primitives extracted alone
budget: layout
	cells="$$($(PYTHON) -c 'from pretrack.sizes import PRIMITIVES; print(*PRIMITIVES)')" \
	  && signoff extract signoff/primitives.toml -j 2 $$cells
	cells="$$($(PYTHON) -c 'from pretrack.own import OWN; print(*OWN)')" \
	  && signoff extract signoff/comparator.toml -j 2 $$cells comparator \
	  && $(PYTHON) -m pretrack.budget $$cells comparator

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
