# Pretrack

Pretrack is a Python library of matched layout primitives for SKY130 and the blocks that are built from them. The first blocks are the strobed comparator and the 6-bit string reference DAC of an on-chip equivalent-time sampling comparator system, after A Custom Integrated Circuit Comparator for High-Performance Sampling Applications (NIST). Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, so every node may swing across the 3.3 V supply.

Each primitive is a Python class that writes Magic Tcl. The Tcl calls the kit's own device generators (sky130::sky130_fd_pr__nfet_g5v0d10v5 through `magic::gencell`), places the devices, paints the wiring on li, met1 and met2, and labels every port on metal in the top cell. Magic runs the Tcl in batch mode with the kit's magicrc and writes the .mag and the GDS under build/. The schematic of each cell is drawn in xschem and netlisted in batch into cells/.

## Primitives

| Cell | Layout | Ports | Reference size |
|---|---|---|---|
| diff_pair | nfet_g5v0d10v5 fingers in one row in common-centroid order (ABBA, ABBAABBA, ...), one dummy at each end with gate, source and drain on the ring, inside a p-tap ring | D1 D2 G1 G2 S VSS | W 8 um, L 2 um, 4 fingers a side (64 um2 a side) |
| ptap_ring | closed p-tap ring (tap, licon, li, mcon, met1) around a given box | VSS | 10 um x 10 um inside |

G1 drives the fingers marked A, whose drains are D1, and G2 drives the fingers marked B, whose drains are D2. The sources of all fingers are joined on S. The buses run on met2 above (gates) and below (drains and source) the row, and every port is labelled at the middle of the row, so the wiring is mirror-symmetric about the row's centre.

![diff_pair](doc/diff_pair.png)

The parameters of diff_pair are the finger width `w`, the length `l` and the fingers per side `fingers`, which must be even for a common centroid in one row. A width below 0.42 um, a length below 0.5 um, a value off the 0.005 um grid or a value that is not a number raises `ParameterError` with the limit that was broken. A kit that is not installed under PDK_ROOT raises `KitError`.

```python
from pretrack.primitives import DiffPair
from pretrack import magic
from pretrack.kit import Kit

pair = DiffPair(w=8.0, l=2.0, fingers=4)
magic.run(pair.layout(), Kit(), "build")   # build/mag/diff_pair/, build/gds/diff_pair.gds
```

## Results

The figures below come from `signoff run signoff/primitives.toml` on the extracted netlists (Magic RC extraction of diff_pair), run on 2026-12-23 in this repository.

| Row | Figure | Limit | Worst corner |
|---|---|---|---|
| pair_offset | -0.0053 mV (nine corners from -0.00526 to -0.00523 mV) | -0.2 to 0.2 mV | ss_m40 |
| pair_sigma (stretch) | 1.25 mV over 40 mismatch samples | none | tt_27 |
| pair_area (stretch) | 582 um2 | none | |
| ptap_ring area | 143 um2 | none | |

The pair bench holds both drains at 2 V, draws 40 uA from S, sweeps V(G1) - V(G2) around a common mode of vdd/2 and reports the difference at which the drain currents are equal.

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
