# Pretrack

Pretrack is a Python library of matched layout primitives for SKY130 and the blocks that are built from them. The first blocks are the strobed comparator and the 6-bit string reference DAC of an on-chip equivalent-time sampling comparator system, after A Custom Integrated Circuit Comparator for High-Performance Sampling Applications (NIST). Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, so every node may swing across the 3.3 V supply.

Each primitive is a Python class that writes Magic Tcl. The Tcl calls the kit's own device generators (sky130::sky130_fd_pr__nfet_g5v0d10v5 through `magic::gencell`), places the devices, paints the wiring on li, met1 and met2, and labels every port on metal in the top cell. Magic runs the Tcl in batch mode with the kit's magicrc and writes the .mag and the GDS under build/. The schematic of each cell is drawn in xschem and netlisted in batch into cells/.

## Primitives

| Cell | Layout | Ports | Reference size |
|---|---|---|---|
| diff_pair | nfet_g5v0d10v5 fingers in one row in common-centroid order (ABBA, ABBAABBA, ...), one dummy at each end with gate, source and drain on the ring, inside a p-tap ring | D1 D2 G1 G2 S VSS | W 8 um, L 2 um, 4 fingers a side (64 um2 a side) |
| current_mirror | reference fingers R spread mirror-symmetrically among the output fingers O (1:4 gives OOROOOOROO), end dummies, p-tap ring | REF OUT G S VSS | W 4 um, L 2 um, 2 reference fingers, ratio 1:4 |
| latch_pair | cross-coupled pair in ABBA order, end dummies, p-tap ring, cross links of equal length at the two row ends | D1 D2 S VSS | W 2 um, L 0.5 um, 4 fingers a side |
| resistor_array | res_high_po units in one row with a dummy unit at each end, one group or two interleaved groups (ABBA...), in series or in parallel, p-tap ring | A1 A2 B1 B2 VSS (A1 A2 VSS for one group) | res_high_po_1p41, L 7 um, two series groups of 4 units |
| ptap_ring | closed p-tap ring (tap, licon, li, mcon, met1) around a given box | VSS | 10 um x 10 um inside |
| nwell_ring | n-well over a given box with a closed n-tap ring (tap, licon, li, mcon, met1), biased from its own port | VNW | 10 um x 10 um inside |

G1 drives the fingers marked A, whose drains are D1, and G2 drives the fingers marked B, whose drains are D2. The sources of all fingers are joined on S. The buses run on met2 above (gates) and below (drains and source) the row, and every port is labelled at the middle of the row, so the wiring is mirror-symmetric about the row's centre.

![diff_pair](doc/diff_pair.png)

The parameters of diff_pair and latch_pair are the finger width `w`, the length `l` and the fingers per side `fingers`, which must be even for a common centroid in one row. current_mirror takes `w`, `l`, the reference fingers `fingers` and the `ratio`, and refuses a combination that has no mirror-symmetric order (an odd number of reference fingers with an odd ratio). In the latch, the gates of side A are joined to D2 at the left end of the row and those of side B to D1 at the right end. resistor_array takes the unit width `w` (one of the res_high_po widths 0.35, 0.69, 1.41, 2.85 and 5.73 um), the length `l`, the `units` of each group, `groups` (1 or 2) and `connection` ("series" or "parallel"). In series, the units of a group are chained in row order with links that alternate between the tracks above and below the row. A width below 0.42 um, a length below 0.5 um, a value off the 0.005 um grid or a value that is not a number raises `ParameterError` with the limit that was broken. A kit that is not installed under PDK_ROOT raises `KitError`.

```python
from pretrack.primitives import DiffPair
from pretrack import magic
from pretrack.kit import Kit

pair = DiffPair(w=8.0, l=2.0, fingers=4)
magic.run(pair.layout(), Kit(), "build")   # build/mag/diff_pair/, build/gds/diff_pair.gds
```

## Results

The figures below come from `signoff run signoff/primitives.toml` on the extracted netlists (Magic RC extraction of each matched cell), run on 2026-12-23 in this repository. Each binding row is the worst of the nine corners, and each sigma is taken over 40 fixed-seed mismatch samples at tt_27.

| Row | Figure | Limit | Worst corner |
|---|---|---|---|
| pair_offset | -0.0053 mV | -0.2 to 0.2 mV | ss_m40 |
| mirror_error | 0.0101 % | -0.3 to 0.3 % | ff_m40 |
| latch_offset | 0.0050 mV | -0.5 to 0.5 mV | ff_125 |
| resistor_error | -0.0297 % | -0.1 to 0.1 % | ff_m40 |
| pair_sigma (stretch) | 1.25 mV | none | tt_27 |
| mirror_sigma (stretch) | 1.41 % | none | tt_27 |
| latch_sigma (stretch) | 7.68 mV | none | tt_27 |
| resistor_sigma (stretch) | 0.65 % | none | tt_27 |

| Cell | Area (um2) | Wiring capacitance (fF) |
|---|---|---|
| diff_pair | 582 | 40.0 |
| current_mirror | 486 | 34.3 |
| latch_pair | 229 | 19.7 |
| resistor_array | 516 | 15.6 |
| ptap_ring | 143 | 0 |
| nwell_ring | 159 | 22.5 |

Only the reference size of each cell was run through sign-off. Other sizes, the other res_high_po widths and the parallel connection are drawn by the same code but have not been through DRC and LVS.

The benches work as follows. The pair bench holds both drains at 2 V, draws 40 uA from S, sweeps V(G1) - V(G2) around a common mode of vdd/2 and reports the difference at which the drain currents are equal. The mirror bench forces 20 uA into REF with G tied to REF, holds OUT at V(REF) and reports I(OUT) / (4 x 20 uA) - 1. The latch bench holds D1 and D2 at the one voltage that gives a mean drain current of 20 uA and divides the current difference by the mean gate transconductance of the two sides. The resistors bench puts the same voltage across the two groups and reports R_A / R_B - 1.

LVS of ptap_ring and nwell_ring is open, because `signoff` fails a cell whose schematic holds no device. `make wirecheck` stands in for it. It extracts each ring with Magic and checks that the layout holds no device and exactly the ports of the schematic.

## Building and sign-off

The project needs the sign-off command `signoff`, which is installed on the project's machines, together with Magic, Netgen, KLayout, xschem and ngspice 45 and the sky130A kit under PDK_ROOT. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending, which CI prints.

On a fresh machine, install the package and run the main job, which builds every layout and netlist from source and runs `signoff run` on every configuration in signoff/:

```sh
python3 -m pip install -e ".[test]" && make signoff
```

Run the tests with:

```sh
make test
```

`make layout` draws the cells into build/, `make netlist` netlists the xschem schematics into cells/ and benches/, `make wirecheck` runs the ring's own connectivity match, and `make pictures` renders the layout pictures in doc/ with `klayout -zz`. CI runs `.ci/run`, which installs what it uses, builds, runs the tests and every sign-off configuration, and prints signoff/pending with the time of each step.

## Repository

| Folder | Contents |
|---|---|
| src/pretrack/ | kit rules, the Magic writer, the primitives and the build |
| xschem/ | schematics, symbols and testbenches |
| cells/ | netlists of every cell, written by xschem |
| benches/ | netlisted bench decks |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest, with tests/cases/ for the project's own inputs |
| doc/ | user guide, design review table and layout pictures |
