# tilesieve

tilesieve is a set of KLayout decks that check IHP SG13G2 cell libraries beyond the kit's own DRC and LVS decks: the rules of the row template, rules on the extracted netlist, and characterisation studies. The decks are proved on ti, a dense 7-track library of latches and flip-flops that is generated from source in this repository with LibreCell's lclayout, or with klayout.db where lclayout cannot place a cell.

## Commands

| command | what it does |
|---|---|
| `make` | sets up `.venv`, lays out every ti cell into `build/`, extracts and characterises it, and runs `tilesieve check`, which checks the row template and runs the template deck on every cell, every pair of cells and the routed block when it exists (doc/decks.rst) |
| `make test` | sets up `.venv`, runs pytest, lays out, extracts and characterises every cell, places and routes the test block, runs `tilesieve check`, runs `signoff run signoff/ti.toml`, and prints `signoff/pending` |
| `make block` | checks `FLOW_HOME`, `PYTHON_EXE` and the flow's tools, lays out, extracts and characterises the library, then places and routes the test block with ORFS into `build/block/` and checks its cells and its netlist (doc/block.rst) |

`make JOBS=N` runs N lclayout and N ngspice processes at once, gives pytest N workers and the block's flow N threads. N must be a whole number from 1 to 256. Without it, each stage starts one a core, as CI does. `make views` lays out, extracts and characterises the whole library and then copies the rebuilt LEF from `build/lef/` to `lef/`, the Liberty files from `build/lib/` to `lib/` and the Verilog models from `build/verilog/` to `cells/CELL/CELL.v`. It commits nothing, so the user reviews the changed views and commits them. `make compare`, which CI does not run, characterises the ti cells and their kit counterparts with the same extraction and characteriser and writes `reports/kit_compare.md` (doc/characterisation.rst). Every stage prints its wall and CPU time, and the block's stage prints each step of the flow as it starts (`block flow: 5_2_route (detail_route.tcl)`).

`make block` and `make test` check `FLOW_HOME`, `PYTHON_EXE` and the tools of the flow (openroad, yosys, klayout, iverilog, vvp and GNU time) before their first stage, and stop with one line that names what is missing. SIGTERM to make's own process, or SIGINT from the terminal, stops the whole run: `tools/stage` runs each stage's command in a process group of its own and passes the signal on, and `tilesieve.block.flow` runs ORFS in a session of its own and stops all of it. A stage's command reads no input.

`.venv/bin/pytest` runs the tests with pytest-xdist, one worker for each core that it may run on (the cores that `taskset` leaves it, not the machine's count), and each test module on one worker, so that its module fixtures are made once. `-n N` sets the number of workers and `-n 0` runs every test in one process. The ngspice runs of the tests share the cores among the workers, and a characterisation that tests on several workers read is made once under a lock in pytest's temporary folder (`tests/conftest.py`).

`.venv/bin/tilesieve layout` lays out every cell into `build/gds/` and writes `build/lef/` and the technology files in `build/tech/`. The whole run is built in `build/layout/new/` first, and its files are put in place together once every cell is done, so a failing or interrupted run leaves `build/gds/`, `build/lef/` and `build/tech/` as they were. Every cell's schematic is read, also that of a cell drawn by `draw.py`, and a device with a W or L of zero or less stops the run with the device and file named. Given cell names or `--template`, it writes to `build/layout/partial/` instead, where extraction, characterisation and `tilesieve views` never take it for the library.

`.venv/bin/tilesieve char [CELL ...] [--corner tt] [--jobs N]` characterises cells with ngspice on the netlists that `signoff extract signoff/ti.toml` writes, and writes `build/lib/ti_typ_1p20V_25C.lib`, `build/lib/ti_slow_1p08V_125C.lib` and `build/verilog/CELL.v` (doc/characterisation.rst). It prints a line every ten ngspice runs of a cell, with the runs done and planned, and a line as each cell and corner finishes. A netlist older than its cell's schematic or layout is refused. Both Liberty files replace the earlier pair together once every corner is done, so a failing or interrupted run leaves the earlier pair in `build/lib/`. A second `tilesieve char` in the same tree, and `tilesieve views`, are refused while the first runs. Cell names or `--corner` write to `build/char/partial/` instead. With `--kit` it characterises the kit cells of `kit/` from the netlists in `build/kit/extracted` into `build/kit/lib`.

`.venv/bin/tilesieve check` runs the template deck and prints one table of rules and verdicts. Its markers go to `build/tilesieve/template.lyrdb`, which opens in KLayout's marker browser, and its items to `build/tilesieve/report.json`. With `--template`, `--gds` and `--cells` it checks another library, and `make check-kit` checks the kit's own `sg13g2_stdcell` this way (doc/decks.rst).

`.venv/bin/tilesieve views` copies the views only from a complete and current build. Every cell of the library must be in the built LEF and in both Liberty files, and every view must be newer than the files it is made from (the cell's folder, the template, the locked limits, the layouts and netlists in `build/`, and the package's code that makes it). A view that is cut short (a LEF MACRO without its SIZE or END, a LEF without END LIBRARY, a Liberty cell without its area, a model without its module or endmodule) is refused too. Otherwise it names each missing, stale or cut file and copies nothing. The copies are written beside the committed files first and then put in place together. Staleness is judged by modification times, so a source put back with an earlier time (by `cp -p`, `rsync -a` or `tar`) is not seen.

`.venv/bin/tilesieve try CELL --column COLUMN --placer PLACER --record` judges a layout candidate of one cell. It builds the candidate with the rest of the library in a copy of the project under `build/try/`, runs `signoff run signoff/ti.toml --only drawn` there, and records the verdict in the cell's datasheet.

A missing or wrong `PDK_ROOT`, template, Python module or tool stops every command with one line that names it, and so does an output that its reader closes before the end (exit status 1). `--jobs` takes a whole number from 1 to 256. SIGINT or SIGTERM stops a command with the line `interrupted` and exit status 130 from the moment the command's own code starts, before it imports its heavy modules. A SIGINT in the first 10 to 30 ms, while Python itself starts and reads the editable install of `.venv`, still ends the command with Python's own traceback. A command started in the background by a script inherits SIGINT ignored, as every program does, so SIGTERM is the signal that stops it.

## Environment

| variable | read by | value |
|---|---|---|
| `PDK_ROOT` | tilesieve, signoff and `make` | the folder that holds `ihp-sg13g2` |
| `PYTHON_EXE` | signoff, `make test`, `make block` and the flow | the Python with the `klayout` and `yaml` modules that runs the kit's DRC and LVS decks and the flow's scripts |
| `PYTHON` | `make` (variable) | the Python 3.11 that sets up `.venv` (default `python3.11` on `PATH`) |
| `JOBS` | `make` (variable) | lclayout and ngspice processes at once, the workers of pytest and the threads of the block's flow (default one a core) |
| `FLOW_HOME` | `make block`, `make block-stages` and `make test` | the flow folder of OpenROAD-flow-scripts, whose ihp-sg13g2 platform gives the block its KLayout layer files and RC values |

The table gives the last measured runs. Each ran in a fresh clone with an empty `HOME` and without `PYTHONUNBUFFERED` and `PYTHONDONTWRITEBYTECODE`, on a machine of 8 cores. The two runs held to 2 cores by `taskset` ran at the same time as each other and as a `make test` on 4 of the other cores. The run of b3d764d was held to 6 cores beside a `make` on the other 2.

| command | commit | cores | wall | CPU | stages (wall) |
|---|---|---|---|---|---|
| `make` | fa60012 | 8, one process a core | 2 min 14 s | 11 min 39 s | set-up 36 s, layout 3 s, extraction 1 s, characterisation 93 s, check 0.1 s |
| `make JOBS=2` | f5e0868 | 2 | 5 min 28 s | 10 min 4 s | set-up 35 s, layout 2 s, extraction 2 s, characterisation 288 s, check 0.1 s |
| `make test`, run by `.ci/run` | ee2262d | 8, one process a core | 5 min 25 s | 25 min 52 s | apt 2 s, set-up 36 s, pytest 84 s, layout 3 s, extraction 2 s, characterisation 126 s, block 43 s, decks 0.4 s, signoff 31 s |
| `make test JOBS=2` | f5e0868 | 2 | 9 min 0 s | 16 min 8 s | set-up 31 s, pytest 137 s, layout 2 s, extraction 2 s, characterisation 285 s, block 38 s, signoff 44 s |
| `make test`, run by `.ci/run` | b3d764d | 6 (taskset), one process a core | 4 min 1 s | 15 min 45 s | apt 2 s, set-up 31 s, pytest 51 s, layout 2 s, extraction 1 s, characterisation 100 s, block 38 s, decks 0.3 s, signoff 18 s |

## Sign-off

`signoff` is the project's sign-off. It judges the built library against the kit's DRC and LVS decks, the locked limits in `signoff/ti.limits.toml` and the project's configuration `signoff/ti.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every failing item on the list `signoff/pending`, which also holds every cell, deck rule, study and fault of the plan that is not built yet. No release is cut while that list holds a row.

## Tools

| tool | use | version on the measured runs |
|---|---|---|
| signoff | sign-off of the library (needed) | 1.6c |
| Python 3.11 | tilesieve, lclayout, klayout and pytest with pytest-xdist in `.venv` | 3.11.7, lclayout 0.0.18, klayout 0.28.17.post1, pytest 8.3.4, pytest-xdist 3.9.0 |
| KLayout and the Python at `$PYTHON_EXE` | the kit's DRC and LVS decks, and the flow's scripts | KLayout 0.30.8, Python 3.11.7 with klayout 0.30.12 |
| Magic, Netgen, ngspice | used by signoff for extraction, LVS and simulation, and ngspice by the characteriser | 8.3.629, 1.5.321, ngspice-45 |
| OpenROAD-flow-scripts at `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | places and routes the test block | OpenROAD 26Q2, Yosys 0.69 |
| Icarus Verilog (`iverilog`, `vvp`) | simulates the block's netlist before and after the flow | 13.0 |
| GNU make, bash and GNU time | the build, `tools/stage` and the flow's step times | make 4.4.1, bash 5.2.37 |
| IHP SG13G2 PDK under `$PDK_ROOT` | rule values, technology LEF, models and decks | the kit whose CHANGELOG ends on 2024-10-14 |

lclayout 0.0.18 stops in its notch filler under klayout 0.30, so `.venv` pins klayout 0.28.17.post1. The kit's decks run under the machine's own KLayout.

## Layout

| path | content |
|---|---|
| `template/ti7.toml` | the row template, the one file that holds the row's numbers |
| `tilesieve/` | the package: template, layout generators, LEF writer, characteriser and the `tilesieve` command |
| `cells/CELL/` | schematic `CELL.sp`, datasheet `CELL.toml`, `placement.json` (lclayout) or `draw.py` (klayout.db), and the generated Verilog model `CELL.v` |
| `block/` | the test block's netlist generator, ORFS design configuration, SDC, dont_touch hooks and testbench |
| `kit/CELL/` | datasheets of the kit cells that reports/kit_compare.md characterises beside the ti cells |
| `lef/` | committed LEF abstracts, compared with the rebuilt ones by signoff |
| `lib/` | committed Liberty files of the tt and ss corners, compared with the rebuilt ones by signoff |
| `benches/` | ngspice benches of signoff's `[[bench]]` rows |
| `reports/` | short committed reports, each naming the run that made it |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | reference manual |
| `tests/` | pytest, with `cases/` (own inputs), `fixtures/` (inputs from elsewhere) and `faults/` (patches) |
