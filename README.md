# Pretrack

Pretrack is a Python library of matched layout primitives for SKY130 and the blocks that are built from them. The first blocks are the strobed comparator and the 6-bit string reference DAC of an on-chip equivalent-time sampling comparator system, after A Custom Integrated Circuit Comparator for High-Performance Sampling Applications (NIST). Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, so every node may swing across the 3.3 V supply.

Each primitive is a Python class that writes Magic Tcl. The Tcl calls the kit's own device generators (sky130::sky130_fd_pr__nfet_g5v0d10v5 through `magic::gencell`), places the devices, paints the wiring on li, met1 and met2, and labels every port on metal in the top cell. Magic runs the Tcl in batch mode with the kit's magicrc and writes the .mag and the GDS under build/. The schematic of each cell is drawn in xschem and netlisted in batch into cells/.

## Primitives

| Cell | Layout | Ports | Reference size |
|---|---|---|---|
| diff_pair | nfet_g5v0d10v5 fingers in one row in common-centroid order (ABBABAAB for four a side, ABAB for two), the B fingers turned half a turn so that both sides see the same wiring, one dummy at each end with gate, source and drain on the ring, inside a p-tap ring | D1 D2 G1 G2 S VSS | W 8 um, L 2 um, 4 fingers a side (64 um2 a side) |
| current_mirror | reference fingers R spread mirror-symmetrically among the output fingers O (1:4 gives OOROOOOROO, 1:1 is drawn as a pair, RORO), end dummies, p-tap ring | REF OUT G S VSS | W 4 um, L 2 um, 2 reference fingers, ratio 1:4 |
| latch_pair | cross-coupled pair in the order of diff_pair, D1 with the B gates below the row and D2 with the A gates above it, end dummies, p-tap ring | D1 D2 S VSS | W 2 um, L 0.5 um, 4 fingers a side |
| cascode_pair | common-gate pair on one gate with a source each, in the order of diff_pair, end dummies, p-tap ring | D1 D2 G S1 S2 VSS | W 2 um, L 0.5 um, 2 fingers a side |
| resistor_array | res_high_po units in one row with a dummy unit at each end, one group or two interleaved groups (ABBABAAB...), in series or in parallel, group B optionally turned half a turn, p-tap ring | A1 A2 B1 B2 VSS (A1 A2 VSS for one group) | res_high_po_1p41, L 7 um, two series groups of 4 units |
| ptap_ring | closed p-tap ring (tap, licon, li, mcon, met1) around a given box | VSS | 10 um x 10 um inside |
| nwell_ring | n-well over a given box with a closed n-tap ring (tap, licon, li, mcon, met1), biased from its own port | VNW | 10 um x 10 um inside |

The user guide of the library, with the parameters, the benches, the paired capacitance differences (`make pairs`), the layout check and the sign-off figures, is doc/primitives.rst. The design review table is doc/design_review.rst.

## Comparator

The strobed comparator (xschem/comparator.sch, netlisted into cells/comparator.spice) is built from these primitives and six cells of its own. Its ports are VDD, VSS, INP, INN, EN, STROBE, OUTP and OUTN. Every size comes from src/pretrack/sizes.py, and `python3 -m pretrack.sizing` prints the hand figures of the design (gain, tau, lead, kick, offset and energy) at the nine corners of the specification, from ngspice operating points of the kit's models. The regeneration, settling, offset, memory, kickback, energy and common-mode benches (benches/regen.spice, settling.spice, offset.spice, memory.spice, kickback.spice, energy.spice and icmr.spice) run in `signoff run signoff/comparator.toml`, the offset rows with 40 mismatch samples at each corner. The noise bench (benches/noise.spice) runs there through `python3 -m pretrack.noise`, which sizes its noise sources from .noise at each corner before the transient. The idle benches (benches/idle_current.spice, idle_wake.spice and idle_startup.spice) give the supply current while EN is low, the first decision after a long idle and the first decisions after power-up, and run outside sign-off through `python3 -m pretrack.idle`. The own cells are drawn by a CMOS row generator (src/pretrack/cmos.py, plans in src/pretrack/own.py): an NMOS row inside a p-tap ring below a PMOS row in an n-well with an n-tap ring, gates meeting in a channel between the rings, neighbouring gates joined in poly, and the slave latch drawn mirror-symmetric about its own axis. Each is DRC and LVS clean and extracted in `signoff run signoff/comparator.toml`.

| Own cell | Ports | Area (um2) |
|---|---|---|
| enable | EN ENB ENI RD BG MS VDD VSS | 253.68 |
| equalisers | X1 X2 MN MP ENB ENI VDD VSS | 84.26 |
| strobe_buffer | STROBE STP STB CLKS VDD VSS | 302.69 |
| slave_latch | CLK INP INN SB RB VDD VSS | 216.69 |
| sr_latch | SB RB Q QB VDD VSS | 126.15 |
| cs_cap | CS VSS | 259.27 |

The areas are the figures of `signoff run signoff/comparator.toml --only drc,lvs,pex` on commit e7eaacc (2026-12-25). The comparator is laid out whole by `python3 -m pretrack.block` (src/pretrack/block.py): the matched core in one column on its axis, the CMOS cells in a second column beside it, 14687 um2 (figure of `signoff run signoff/comparator.toml` on the layout of commit 1992367, 2026-12-25). It is DRC and LVS clean and extracted; its rows after extraction, and what they miss, are in doc/comparator.rst. The user guide, with the timing, the sizing equations, the results and the own cell layouts, is doc/comparator.rst.

![comparator](doc/comparator.png)

## Building and sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines, together with Magic, Netgen, KLayout, xschem and ngspice 45 and the sky130A kit under PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending, which CI prints.

On a fresh machine, install the package and run the main job, which builds every layout and netlist from source and runs `signoff run` on every configuration in signoff/:

```sh
python3 -m pip install -e ".[test]" && make signoff
```

The Python packages are numpy, scipy, pytest and pytest-xdist from PyPI. Every package that the requirements name is served here, so none is replaced.

Run the tests with:

```sh
make test
```

The tests run on one worker for each core that the process may use (pytest-xdist; `make test JOBS=N` sets the count). A run that several tests compare, such as the hand figures of the sizing module or the kickback bench at tt_27, is made once for the session. Each search of the offset, memory and icmr benches runs in one ngspice transient.

`make layout` draws the primitives and the own cells into build/, `make netlist` netlists the xschem schematics into cells/ and benches/, `make layoutcheck` runs the guard-ring, dummy and n-well check on every built GDS, `make wirecheck` runs the rings' own connectivity match, `make budget` prints the wiring of each own cell against the wiring budget of doc/comparator.rst (src/pretrack/budget.py), `make prelayout` writes build/prelayout/comparator.spice, the comparator schematic with the extracted netlists of its seven primitives and a routing allowance of capacitors (src/pretrack/prelayout.py), which `signoff sim signoff/comparator.toml BENCH -D netlist=build/prelayout` simulates, and `make pictures` renders the layout pictures in doc/ with `klayout -zz`. CI runs `.ci/run`, which installs what it uses, builds, runs the tests and every sign-off configuration, and prints signoff/pending with the time of each step.

## Repository

| Folder | Contents |
|---|---|
| src/pretrack/ | kit rules, the Magic writer, the rings and rows, the primitives, the CMOS row generator and the own cells, the comparator block generator, the wiring table, the build, the paired capacitance differences, the pre-layout netlist, the comparator sizes and sizing, the regen and kickback bench figures, the noise sizing and bench, and the idle benches |
| xschem/ | schematics, symbols and testbenches, with the scripts that write the regular ones (variants.py and the bench writers, one for each bench, with benchwriter.py) |
| cells/ | netlists of every cell, written by xschem |
| benches/ | bench decks, netlisted from the testbenches, and the idle decks, written as plain SPICE |
| signoff/ | sign-off configurations, the locked limits and the pending list, and in signoff/study/ configurations for studies that CI does not run |
| tests/ | pytest, with tests/cases/ for the project's own inputs |
| doc/ | user guide, design review table and layout pictures |
