# pinsize

pinsize is a sizing tool for SKY130 analog blocks, proven on the programmable-gain amplifier (PGA) between the channel filter and the ADC of a 2 MHz low-IF receiver, at 1.2 V nominal and 1.08 V minimum on sky130_fd_pr 1.8 V devices, and on its neighbour block (10 uA bias, VDD/2 reference, CMFB OTA). It reads each block's CACE datasheet, builds gm/ID tables from ngspice sweeps, holds every lookup to a direct ngspice operating point, and writes the sized netlist, the filled xschem schematic and the Magic layout of a cell. Its equation-based first pass sizes both blocks from their datasheets, and a seeded refinement (`pinsize refine`, Optuna TPE) moves what the first pass leaves free, scoring its finalists in ngspice with a Monte Carlo yield term (doc/refinement.rst).

## Commands

On a fresh machine of the project's kind, from a clone of this repository:

| command | what it does |
|---|---|
| `make` | the main job: installs the Python package and its dependencies, builds the gm/ID tables, sizes pga and pga_bias by the first pass and refines the pga, writes the sized netlists and filled schematics of every cell, holds every lookup-sized device to a direct ngspice operating point at the 21 sign-off corners (opcheck), builds every layout from source into build/gds/ (pga_gm, pga_core, pga_bias and the top cell pga) and checks their guard rings and the common centroid of the load array, writes the LEF abstract of pga into build/lef/, and writes the typical gain table of the mc bench from the extracted pga at the corners of the Monte Carlo row (`make gains`) |
| `make test` | installs the same, builds the gm/ID tables the tests read, and runs the tests (pytest) |

`make signoff` runs the sign-off after `make`. CI runs `.ci/run`, which installs, runs `make test`, runs `make`, runs `signoff run signoff/pga.toml` once and prints signoff/pending.

Studies outside `make`:

| command | what it does |
|---|---|
| `make oprun` | operating points of the whole pga for every gain code at the 21 corners (saturation margins, trim current, output common mode, OTA tail), into build/pga/oprun.csv |
| `make gm-study` | pga_gm's transconductance on the schematic and on the extracted netlist |
| `make core-extract` | the whole pga with pga_core on its schematic and extracted with c and with rc: gains of every code and code 7's bandwidth at tt and ss, 85 C, 1.08 V (doc/pga_core.rst) |
| `signoff sim signoff/pga.toml BENCH [--schematic]` | one sign-off bench (amp, noise, loop, mc, bias, dist, startup) at its corners on the extracted netlists, or on the schematic; doc/pga_benches.rst gives the benches |
| `make cace` | both CACE datasheets at schematic level with the installed CACE 2.13 (doc/cace_runs.rst); not part of CI |
| `make mc-corners` | the Monte Carlo row at every 1.08 V corner on the extracted pga (signoff/pga_mc_corners.toml, 400 samples, against a gain table of those corners made the way `make gains` makes its own), and each corner's count of passing samples, into build/pga/mc_corners.txt |
| `make gain-table` | copies a new typical gain table into doc/ for committing |
| `make lef` | copies a new LEF abstract into lef/ for committing |
| `make pictures` | pictures of the layouts for doc/ |
| `pinsize datasheet cace/pga.yaml` | the rows of a CACE datasheet, read with CACE's own reader |

## Tools the project needs

The machine provides these, and the project installs none of them: ngspice, xschem, Magic, Netgen, KLayout (with its Python module in `$PYTHON_EXE`), the sky130A PDK in `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, signoff/pending, which holds what is not built or not met yet.

## Layout of the repository

| folder | holds |
|---|---|
| pinsize/ | the tool |
| cace/ | datasheets and their testbench templates |
| xschem/ | schematics with symbolic sizes, and symbols |
| layout/ | Magic Tcl generators, the LEF writer and the guard-ring and centroid checks |
| benches/ | sign-off benches |
| design/ | sizing, sized netlists and filled schematics, each saying what wrote it |
| signoff/ | sign-off configuration, the copy of the locked limits, the list of open items |
| lef/ | the LEF abstract |
| doc/ | datasheets, the design review table, notes and studies |
| tests/ | pytest; tests/cases holds our own inputs, tests/faults the planted faults |

Generated files (GDS, extraction, logs, tables) go to build/ and are never committed.

## State

Every cell has its schematic, sized netlist and layout: pga_gm, pga_core (with pga_gm as a subcell), pga_bias and the top cell pga (with pga_core and pga_bias). design/pga/sizing.toml is written by `pinsize refine` from the first pass in build/pga/first_pass.toml (doc/first_pass.rst, doc/refinement.rst), and design/pga_bias/sizing.toml by `pinsize size --first-pass` from it; `make` writes both again into build/ and sign-off holds the committed copies to them. `make sizing` copies new ones into design/. Every cell is DRC, LVS and PEX clean in sign-off, and every binding row is judged on the extracted pga at all 21 corners (doc/pga.rst). doc/ holds the notes of each cell and their runs, and signoff/pending lists everything that is not built or not met.
