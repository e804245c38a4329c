# cuvol

cuvol measures history-dependent gate delay of ASAP7 standard cells through libngspice. It is built for the
involution delay model: the delay functions δ↑(T) and δ↓(T) of single-input switching, where T is the time from the
previous output crossing to the current input crossing, and the Charlie effect of multi-input gates. The same
simulations give settled NLDM tables, written as Liberty that OpenSTA and Yosys read.

Every figure comes from cuvol's own ngspice runs on the kit's netlists and BSIM-CMG models. No value table of the
kit is copied: the kit's Liberty supplies only its header, its index grids and each cell's function.

## Running

| command | does |
|---|---|
| `make library` | installs what is missing, builds, sweeps the device tables, characterises the cells of `config/ci.toml` (or `CONFIG=...`), measures their delay-function points and fits them; writes `build/devices/DEVICE.json`, `build/lib/tt/CELL.lib`, `build/delayfn/points/tt/CELL.json`, the delay-function files `build/delayfn/tt/CELL.json` and the reports `build/reports/devices.md`, `settled.md`, `delayfn_points.md` and `delayfn.md` |
| `make check` | `make library`, then the unit tests (and the benchmark's own, in Python), `cuvol check workers`, `cuvol check steps`, `cuvol check devices`, `cuvol check cases`, `cuvol check delayfn`, `cuvol circuits`, the whole-receiver repeat of one heavy condition, `bench/delayfn_points` and `signoff run signoff/cuvol.toml`; prints `signoff/pending` |
| `cuvol delayfn --only CELL/PIN/SLEWxLOAD` | measures one delay-function arc at one grid condition, or the centre of its last cell, alone, with the load in receivers; writes `build/delayfn/only/tt/CELL_PIN_SLEWxLOAD.json` with every run it made |
| `cuvol delayfn --only ... --whole-receivers N` | the same with up to N whole receivers in place of the top-up capacitor, held against the same condition of the whole extraction in `build/reports/whole_receivers.md` |
| `bench/delayfn_points` | times one condition of INVx2_R by cuvol from an empty cache against the ngspice program run once per point on the same testbench, on one core; writes `build/reports/bench_delayfn.md`. Its figures gate nothing |
| `cuvol circuits` | runs the glitch trains of the cases in `circuits.cases` at transistor level and holds the (T, δ) pairs of every measured gate against the delay-function file, within 2 ps; writes `build/circuits/CASE.csv`, `build/circuits/CASE_pairs.csv` and `build/reports/circuits.md` |
| `make fault`, `make fault-check` | used by signoff's planted faults: build the patched copy into `fault/` and judge its delay-function writer on the sample's points, beside the clean build's figures, and on synthetic points |

`make check` is the test command, and `.ci/run` runs it on a clean clone with an empty HOME. Set `CUVOL_JOBS` to
the number of ngspice workers (default: one per core).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `make check` runs
`signoff run signoff/cuvol.toml` whole on what it has just built. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of open items, which also
names every part of the first release that is not built yet.

## Requirements

| item | source |
|---|---|
| ngspice 45 shared library and `sharedspice.h` | the machine's install under `/usr/local` (Debian's libngspice is older and is not used) |
| ASAP7 kit and its Liberty and LEF | `$PDK_ROOT/asap7` and `$FLOW_HOME/platforms/asap7` |
| `signoff`, OpenSTA (`sta`), Yosys | on the machine's PATH |
| C++17 compiler, CMake, Ninja, ccache | Debian packages |
| Eigen 3.4, GoogleTest, nlohmann-json, CLI11, toml++, xxHash, zlib | Debian packages |
| Boost.Math (its header-only `pchip`, the monotone interpolant of the fitted family) | Debian package `libboost-math-dev` |
| Python 3 and `taskset`, for `bench/delayfn_points` | Debian packages `python3` and `util-linux` |

`scripts/install-deps` installs the Debian packages (it runs `apt-get update` first) and stops if the ngspice
library or one of the tools is missing.

## Layout

| path | content |
|---|---|
| `src/session/` | libngspice workers, job queue, crossing detector, result cache |
| `src/kit/` | kit paths, Liberty and LEF readers, cell functions and arcs, netlist preparation |
| `src/devices/` | device sweeps, table files and the interpolator |
| `src/measure/` | run configuration, settled tables, delay-function pulse trains and delay-equivalent pin loads |
| `src/fit/` | exp, waveform and fitted channels, Levenberg-Marquardt fits, the monotone interpolant and their judgement |
| `src/circuits/` | circuit cases: structural Verilog, stimulus, transistor-level runs, the conditions of their gates, the pairs their gates see and the stage edges |
| `src/write/` | Liberty writer, delay-function points and delay-function files, reports |
| `src/check/` | own checks and the comparison with the list of open items |
| `decks/` | SPICE deck templates |
| `config/` | `ci.toml`, the fixed sample that CI characterises, and `release.toml` |
| `signoff/` | `cuvol.toml`, the locked `cuvol.limits.toml` and `pending` |
| `tests/` | GoogleTest sources, `cases/` for own inputs, `fixtures/` for files from elsewhere and `faults/` for the planted faults |
| `bench/` | the benchmark of the delay-function runs |
| `doc/` | reference manual, design review and results |
