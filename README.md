# pinsize

pinsize sizes SKY130 analog blocks from their CACE datasheets. It builds gm/ID tables from ngspice sweeps, sizes a block by design equations and a seeded refinement with a Monte Carlo yield term, and writes the sized netlist, the filled xschem schematic and a Magic layout. We prove it on the programmable-gain amplifier (PGA) between the channel filter and the ADC of a 2 MHz low-IF receiver, at 1.2 V nominal and 1.08 V minimum on sky130_fd_pr 1.8 V devices, and on its neighbour block (10 uA bias, VDD/2 reference, CMFB OTA).

## Commands

On a fresh machine of the project's kind, from a clone of this repository:

| command | what it does |
|---|---|
| `make` | the main job: installs the Python package and its test dependencies, writes the sized netlists and Magic parameters, builds every layout from source into build/gds/ and checks its guard rings |
| `make test` | installs the same and runs the tests (pytest) |

`make signoff` runs the sign-off after `make`. CI runs `.ci/run`, which installs, runs `make test`, runs `make`, runs `signoff run signoff/pga.toml` once and prints signoff/pending.

## Tools the project needs

The machine provides these, and the project installs none of them: ngspice, xschem, Magic, Netgen, KLayout (with its Python module in `$PYTHON_EXE`), the sky130A PDK in `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which holds what is not built or not met yet.

## Layout of the repository

| folder | holds |
|---|---|
| pinsize/ | the tool |
| cace/ | datasheets and their testbench templates |
| xschem/ | schematics with symbolic sizes, and symbols |
| layout/ | Magic Tcl generators and the guard-ring check |
| benches/ | sign-off benches |
| design/ | sizing, sized netlists and filled schematics, each saying what wrote it |
| signoff/ | sign-off configuration, the copy of the locked limits, the list of open items |
| models/ | the Verilog-A model with the gain table |
| lef/ | the LEF abstract |
| doc/ | datasheets, the design review table, notes and studies |
| tests/ | pytest; tests/cases holds our own inputs, tests/fixtures inputs from elsewhere, tests/faults the planted faults |

Generated files (GDS, extraction, logs, tables) go to build/ and are never committed.

## State

Only the transconductor cell pga_gm is drawn. Its sizes in design/pga/sizing.toml are a hand starting point that pinsize's first pass will replace. See signoff/pending for everything else.
