# reigm

reigm is a gm/ID sizing tool for micropower switched-capacitor blocks on the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5 at 3.3 V). We prove it on one real circuit, the 3-bit stage of the modified flash pipeline ADC paper, scaled down to 1 MS/s and under 40 uA. The stage samples a differential input, resolves a 3-bit code with four comparators and amplifies the residue by 8 with a flip-around MDAC on MIM capacitors.

The tool sizes the OTA and the comparator. Everything else in the stage is drawn around them as xschem schematics and Magic Tcl layout generators, and the stage is signed off after extraction at the corners of the specification.

## Getting started

On a fresh machine with the tools below, two commands do all the set-up:

| command | what it does |
|---|---|
| `make` | installs the Python package, sweeps the device tables, builds every netlist and layout from source and runs `signoff run signoff/stage.toml` |
| `make test` | the same, after the unit tests (which need the tables and the extracted cells, so it builds those first) |

CI runs `.ci/run`, which installs what is missing and then calls `make test`.

## Tools

| tool | use |
|---|---|
| SKY130 PDK (`PDK_ROOT`, sky130A) | models, xschem symbols, Magic technology and device generators |
| xschem 3.4 | schematics and symbols, netlisted with the kit's xschemrc |
| ngspice 45 | simulation with libs.tech/combined/sky130.lib.spice; reigm's comparator runs use a cut of it written at run time (doc/reigm.md) |
| Magic 8.3 and Netgen | layout generators, extraction and LVS (inside `signoff`) |
| `signoff` | the sign-off command of this machine |
| Python 3.11 with numpy, scipy, pandas, matplotlib, pytest, jinja2 and spicelib | reigm and the tests, from PyPI |

Every package named in the requirements is served by PyPI, so none was replaced.

## Sign-off

`signoff run signoff/stage.toml` runs DRC, LVS and extraction of every cell, the benches on the extracted netlists at the corners of the specification, and the planted faults. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row of the specification and every part that is not built or not met yet. `make` prints that list after the run.

The specification (signoff/stage.limits.toml) is a locked copy, and signoff compares it with the lock. The pending list began as a copy of the locked list; a row is dropped once its part is built and passes, and a row may gain words on how its part will be checked.

## Layout

| folder | contents |
|---|---|
| reigm/ | the Python package |
| sizing/ | block requirements and the parameter files that reigm writes |
| xschem/ | schematics and symbols of the cells |
| layout/ | Magic Tcl generators, one per cell, and shared procedures |
| benches/ | ngspice testbenches |
| signoff/ | sign-off configuration, specification and pending list |
| doc/ | design description and the design review table |
| tests/ | unit tests, cases/ (written here), fixtures/ (taken from elsewhere), faults/ (deliberate test bug patches) |

## Cells

| cell | contents | description |
|---|---|---|
| mdac_caps | MIM array of the MDAC, 32 half units of 62.5 fF in a 4 by 8 core with a dummy ring | doc/mdac_caps.md |
| ref_ladder | res_xhigh_po ladder, eight segments between REFP and REFN with taps T1 to T7 | doc/ref_ladder.md |
| ota | telescopic cascode OTA with split tail, replica bias and SC CMFB, sized by reigm from sizing/ota.toml | doc/ota.md |
| comparator | switched-capacitor input with offset storage, resistively loaded preamplifier with its outputs shorted until the taps are selected, StrongARM and SR latch, sized by reigm from sizing/comparator.toml | doc/comparator.md |
| encoder | static CMOS, D2 = A, D1 = MAJ(B, C, D) and D0 = B xor C xor D from a mirror full adder, from xschem/encoder_cell.py | doc/encoder.md |
| clock | the phases of one conversion from the rising edge of CLK: a sample timer and current-starved delay cells biased from VBN, from xschem/clock_cell.py | doc/clock.md |
| stage | the cells above and every switch between them (input sampling, summing-node reset, feedback flip, DAC and output reset) with the DAC drivers, from xschem/stage_cell.py; schematic only so far | doc/stage.md |

The stage has no layout yet, so its rows are judged on its schematic. signoff/pending lists that and whatever of the cells is still open.

## reigm

| command | what it does |
|---|---|
| `reigm sweep` | device tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt, ss and ff, and their Pelgrom coefficients, into build/tables (`make tables`), where they are moved only after every run has passed |
| `reigm lookup DEVICE CORNER --l L --vds V --vsb V --gm-id X` | one operating point by gm/ID, by current density with `--id-w` or by gate voltage with `--vgs` |
| `reigm plot` | PNG charts of the tables (`make plots` writes those of doc/reigm.md) |
| `reigm size REQUIREMENT.toml` | sizes an OTA or a comparator (a file with `block = "comparator"`) and writes its parameter file, xschem schematic and symbol, all named after the cell and written together or not at all (`make sizing` does the stage's OTA and comparator) |
| `reigm schematic PARAMS.json SCHEMATIC.sch` | the schematic and symbol of a parameter file |
| `reigm verify PARAMS.json SCHEMATIC.sch --corner tt ss ff` | ngspice runs of the schematic against the predictions: .op and .ac of an OTA; of a comparator also the decision time and a 30-sample offset Monte Carlo at every corner given (`--samples`, `--jobs`) |

Every ngspice run of reigm reads the kit's start-up file (libs.tech/ngspice/spinit), as signoff's runs do, so a seed draws the same mismatch in both. `make bench` prints the time of one sweep, of each sizing and of a shell lookup, and the lookups a second from Python, with the machine's load.

doc/reigm.md describes the tables, the lookups and the OTA and comparator sizing, with the stage's OTA and comparator as worked examples.
