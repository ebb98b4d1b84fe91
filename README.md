# ppl_sg13g2

ppl_sg13g2 is a library of conditional push-pull pulsed latches for the IHP SG13G2 process. Its cells fit the kit's 3.78 um rows and sit beside the cells of sg13g2_stdcell, so a design can place them in the same rows and read their Liberty next to the kit's own.

## Cells

| Cell | Pins | Liberty model | Status |
|---|---|---|---|
| CP3L_X1 | CLK D Q | `ff`, clocked on CLK | drawn and characterised at tt and ss |
| CSP3L_X1 | D P PN Q | `latch`, enable P, PN is !P | drawn and characterised at tt and ss |
| CSP3L_PG_X1 | CLK P PN | bench cell, no static logic | drawn and characterised at tt and ss |
| CSP3L_B4_X1 | CLK D[3:0] Q[3:0] | `ff_bank` of 4, clocked on CLK | drawn and characterised at tt and ss |

CP3L_X1 is a pulsed latch with its own conditional pulse generator. CSP3L_X1 is a latch driven by a shared generator, CSP3L_PG_X1 is that generator for up to four latches, and CSP3L_B4_X1 holds one generator and four latches in a single cell. doc/cp3l_x1.rst and doc/csp3l.rst describe the circuits.

## Building and testing

On a fresh machine, two commands build and check the library.

    make
    make test

`make` creates a Python 3.12 virtual environment in .venv with uv, installs the packages from PyPI and builds every view into build/. The environment holds gdsfactory 9.51 and ihp-gdsfactory 2.0.1. The latter is installed with `--no-deps` because the generator only reads its layer map. uv does not download an interpreter, so Python 3.12 must already be on the machine. If it is not found on PATH or through pyenv, name it with `make PYTHON=/path/to/python3.12`.

`make` runs three targets in turn, and each can be run alone.

| Target | Builds |
|---|---|
| `make layout` | GDS, LEF and the columns' netlists, with `python -m layout build` |
| `make extract` | build/extracted, one netlist per cell from `signoff extract` |
| `make characterise` | Liberty files at tt and ss in build/lib, with the latch's setup and hold as SPICE parameters beside them, and Verilog models in build/verilog, from the extracted netlists |

The characteriser runs one ngspice deck per core and prints, for each cell and corner, its trials, processor time and elapsed time. doc/characterisation.rst describes the method. CI runs `make layout extract` and `make characterise` as stages of their own and prints the time of each, beside the number of cores.

`make test` runs pytest and then the whole sign-off, `signoff run signoff/ppl_sg13g2.toml`, and prints the time of each. The `signoff` command is a tool the project needs. It is installed on the machine and is not part of this repository. Only a last line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that every failing check is an open item in signoff/pending.

The sign-off prints the time of each check, and its report, build/signoff/ppl_sg13g2/report.json, holds the same seconds. It records no time per cell, so after the test stage CI prints the seconds of each check from the report and, from `python -m report.signoff_time`, the seconds of each cell's tool runs. That figure adds up the elapsed time of every run of Magic, netgen, Icarus Verilog and ngspice in a folder of the cell or in a bench named after it, taken from the times of the run's command file and log in build/signoff/ppl_sg13g2. Runs that overlap are each counted in full, so the cells' figures add up to more than the sign-off's elapsed time. The runs of the planted faults and of the library-wide checks are counted apart.

After a change to a layout or a schematic, `make views` copies the rebuilt LEF, Liberty, constraint and Verilog files from build/ into lef/, lib/ and verilog/, where the sign-off compares them with the ones it builds. `make clean` removes build/.

## Repository

| Path | Contents |
|---|---|
| cells/ | schematics, one SPICE subcircuit per cell, with the diffusion areas and perimeters of the generator's columns |
| layout/ | layout generator, `python -m layout build` writes build/gds, build/lef and the columns' own netlists to build/columns |
| characterise/ | characteriser, `python -m characterise build` writes build/lib and build/verilog |
| benches/ | SPICE benches named by the sign-off configuration |
| lef/, lib/, verilog/ | committed views; lef/ppl_sg13g2.lef holds every cell for the flow, lib/CORNER holds one Liberty file per corner |
| signoff/ | configuration, locked limits and the pending list |
| report/ | the seconds of each cell's sign-off tool runs, which CI prints |
| doc/ | design documents |
| tests/ | pytest suite, with its own inputs in tests/cases/ and the deliberate test bugs of the sign-off's faults in tests/faults/ |
| .ci/run | the CI script |

The comparison study and the routed block are not written yet. The architecture places them in study/ and block/, and signoff/pending lists them.

GDS, extraction results and waveforms stay in build/, which is never committed.
