# accrue-joule

accrue-joule characterises small sky130 macros (capacitor-DAC bit drivers, sampling switches onto MIM or MOS hold plates, MOS decap strips) and the kit cells they are built from. It writes Liberty with delay, slew, internal power and leakage per state for OpenSTA and Yosys. Every figure comes from our own ngspice runs on the kit's combined models, and every library is checked against independent runs before it is used.

The tool is Tcl (tclsh 8.6 with tcllib). `bin/accrue` writes ngspice decks from the templates in `decks/`, runs them through a cache on a pool of workers, and writes the library. `doc/method.md` gives the definitions of each figure.

## Set-up

Two commands, from the project's root. `PDK_ROOT` names the folder that holds the kits (`sky130A`, `ihp-sg13g2`), and where it is unset `/opt/pdk` is used, as in CI:

| command | what it does |
|---|---|
| `make lib` | sizes the plates, characterises the tt corner and writes `build/lib/tt_025C_1v80/accrue_tt_025C_1v80.lib` with the Verilog models in `build/verilog` |
| `make test` | builds the library on the grids of the committed `lib/accrue_tt_025C_1v80.lib` (a table whose midpoint would need a split fails the build), runs our own checks on it (capacitor playback and plates, independent energy and leakage run, disable delay, timed path, report_power against a hand sum, Yosys mapping) and the tcltest suite; the last line reads `N passed, N failed` |

Both kits go through the same capacitor stage, decks and checks, and each kit's adapter in `kits/` gives what differs. The second kit, IHP SG13G2, has its own targets, all in `make test`: `make kit-caps` runs and judges the capacitor stage on cap_cmim at the three cap corners (`reports/caps_sg13g2.md`); `make kit-lib` characterises accrue_sg13g2_bitcap_buf, sg13g2_buf_2 and sg13g2_inv_1 at typ_1p20V_25C, capwcs_1p20V_25C and capbcs_1p20V_25C, each on the grids of its committed library (`lib/accrue_CORNER.lib`), and writes the libraries and Verilog models; `make kit-check` runs the energy, timed-path and mapping checks on them. `make kit-sample` grows those grids and writes the committed libraries. `make corners` writes the committed libraries of the seven corners outside tt (`lib/accrue_CORNER.lib`), with their full checks and `reports/corners.md`; `make test` checks them on a fixed list of unseen points. `make lib` grows the grids where a midpoint misses, and `make sample` grows them and writes the committed library on them as `make test` does, so that CI rebuilds it figure for figure. `make JOBS=2 lib` limits the number of ngspice workers (the default is `nproc`), and `make test` runs that many test files at a time. `bin/accrue char` and `bin/accrue check` put every cell, stage and check they are given into one pool of workers.

## Run time

`make bench` times one ngspice session against one process per point and characterises every cell in one pool from an empty cache, for the cores' busy share. `.ci/run` records each step's wall and CPU time in `build/ci/steps.tsv` through `bin/step`, and `tclsh bin/accrue report ci CLONE` writes the steps of a finished run in the clone CLONE into `reports/performance.md` (`report ci CLONE BASE` sets them step by step beside those of an earlier run in the clone BASE).

## Tools

The project needs ngspice (45), OpenSTA (`sta`), Yosys, tclsh 8.6 with tcllib, and `signoff`, the sign-off command of this workplace. `signoff run signoff/accrue.toml` judges the library against fresh ngspice runs and the kit's own tables. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`, which lists every cell, corner, check and fault not built yet. `signoff/accrue_sg13g2.toml` is the second kit's configuration, which CI runs whole after the first, with the same rule for its last line.

## Power of three-state outputs

OpenSTA takes the activity of an output from its `function` alone and ignores `three_state`, so a switched or three-state output toggles in `report_power` as often as its data pin, even while the switch is off. The activity of every three-state output (Z of accrue_sample_mim, accrue_sample_pmos and ebufn_2) must be annotated with `set_power_activity -pins` or from a VCD or SAIF file of the same stimulus. OpenSTA also shares the output's activity among the data and enable arcs by the input activities and `when` probabilities, not by the events that happened, so with the enable toggling the internal power of a three-state cell differs from the sum of its events. `reports/power_tt_025C_1v80.md` gives the figures.

## Layout

| folder | contents |
|---|---|
| `bin/` | the `accrue` command |
| `tcl/` | the stages (deck writer, runner, cache, capacitor stage, measurements, grids, Liberty) and, in `check_*.tcl`, our own checks, which the stages never call |
| `decks/` | SPICE deck templates |
| `cells/` | cell descriptions, netlist templates and Verilog models; `cells/sized/` holds the sized netlists that `bin/accrue caps` generates, held to the build by `[[rebuilt]]` |
| `kits/` | the kit adapters, `sky130.tcl` and `sg13g2.tcl` |
| `benches/` | sign-off benches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest files, `cases/` (our inputs), `faults/` (planted test bugs) |
| `lib/` | the committed library of every corner that has one |
| `reports/` | short reports, each naming the command and commit that made it |
| `doc/` | method and design review |
