# ATOLL

ATOLL is a standard-cell library for self-timed control logic on IHP SG13G2. It runs from a single 3.3 V supply, and every transistor is a thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos`. The central cell is the Muller C-element, built like a static latch: a clocked-inverter stack drives the storage node, a tri-state feedback inverter keeps it, and inverters isolate the inputs and the output.

Each cell is written directly as a SPICE subcircuit in `cells/`, and that file is the LVS schematic. A Python layout generator reads it, places and routes the transistors on the library's own row template with OR-Tools CP-SAT, and draws the layout through `klayout.db`. The generator only reads the schematic, so LVS compares the layout with a source that was written apart from it. The cells are characterised with ngspice on the netlist that `signoff extract` writes, and a test block that uses every row cell is placed and routed with OpenROAD. The installed `signoff` command judges the library.

## Cells

Cell names begin with `atoll_`. Every cell also has the supply pins VDD and VSS. C(A, B) rises when all inputs are 1, falls when all are 0, and holds its value otherwise.

| Cell | Pins | Function | Status |
|---|---|---|---|
| `atoll_inv_1` | A, Y | Y = !A | first release, drawn and characterised |
| `atoll_buf_1` | A, Y | Y = A | first release, drawn and characterised |
| `atoll_tiehi_1` | HI | 1 through a gate-protecting device | first release, drawn and characterised |
| `atoll_tielo_1` | LO | 0 through a gate-protecting device | first release, drawn and characterised |
| `atoll_tap_1` | none | substrate and NWell ties, row end | first release, drawn |
| `atoll_fill_1`, `atoll_fill_2`, `atoll_fill_4` | none | filler without devices | first release, drawn |
| `atoll_tinv_1` | A, EN, Y | Y = !A when EN is asserted, else high impedance | first release, drawn and characterised |
| `atoll_c2_1` | A, B, Q | Q = C(A, B) with a gated keeper | first release, drawn and characterised |
| `atoll_c2r_1` | A, B, RESET_B, Q | Q = C(A, B) with a gated keeper, cleared while RESET_B is low | first release, drawn and characterised |
| `atoll_c2w_1` | A, B, Q | Q = C(A, B) with a weak keeper | second release, drawn and characterised |
| `atoll_ac2_1` | A, B, Q | Q rises when A and B are 1 and falls when A is 0 | second release, drawn and characterised |
| `atoll_c3_1` | A, B, C, Q | Q = C(A, B, C) with a gated keeper | second release, drawn and characterised |
| `atoll_mutex_1` | R1, R2, G1, G2 | mutual exclusion with a metastability filter and interlocked grants | second release, drawn and characterised |
| `atoll_lctrl_1` | Rin, Ain, Rout, Aout, Lt, RESET_B | four-phase latch controller with reset | second release |

A ring of C-elements starts in a known state only if every stage is reset. Every stage of a ring is an `atoll_c2r_1`, with all RESET_B pins on one reset. A stage that must start at 1 is an `atoll_c2r_1` with an inverter on each input and on its output, which keeps its function C(A, B) and gives 1 during reset. An `atoll_c2_1` or `atoll_c2w_1` may only join stages whose outputs are equal while RESET_B is low. The ring of the test block follows this rule, `doc/cells.rst` explains it, and `doc/block.rst` shows the ring.

Two cases from a second review of the plan shaped this table. The resettable C-element `atoll_c2r_1`, cleared by an active-low RESET_B, lets a Muller ring start in a known state. Every sequential cell gets a hold bench that tests each input state that holds, with both stored values, and reports the worst. `doc/design_review.rst` gives both cases.

The first release routes in the test block (`doc/block.rst`). Of the second release, `atoll_c2w_1`, `atoll_ac2_1`, `atoll_c3_1` and `atoll_mutex_1` are drawn, characterised and in the test block, and the other cells are not drawn yet. The row is 5.04 um high on the site `atoll_site` (0.48 um by 5.04 um), and `doc/template.rst` gives every template value with the rule that sets it. The row template is tapless. Cells carry no well ties, so a row needs `atoll_tap_1` at the spacing that the latch-up rules allow, and the tap also ends the row.

## Required tools

You need the following tools. Except for the Python packages, they must already be installed and on your `PATH`.

| Tool | Used for |
|---|---|
| KLayout | DRC, the kit's antenna deck on the test block, and layout drawing through its Python package |
| Magic | extraction for LVS and parasitics |
| Netgen | LVS comparison |
| ngspice | characterisation and benches |
| OpenROAD | placing and routing the test block, its antenna check (`check_antennas`), and OpenSTA (`sta`) in signoff's Liberty check and the project's timing, SDF and power tests |
| Yosys | signoff's Liberty check |
| Icarus Verilog | the ring simulation, the routed block's netlist and signoff's logic check |
| Python 3.11 | the generator and the tests, with the packages pinned in `requirements.txt` |
| `signoff` | sign-off of the library |

The Python packages are installed into the virtual environment `.venv` in the repository root, which `make` creates for you.

## Building and checking

Two commands build and check the library:

```
make
make check
```

`make` creates `.venv` from `requirements.txt` when it is missing or older than that file. It then builds every drawn cell into `build/gds/<cell>.gds` and writes the library abstract `build/lef/atoll.lef`, with one process per cell. Next it extracts the cells with logic, characterises them in ngspice at tt, ss and ff, and writes the Liberty files into `build/lib` and the Verilog models into `build/verilog` (`doc/characterisation.rst`). Last, it checks the test block's netlist, simulates its ring in Icarus Verilog, places and routes the block with OpenROAD (`flow/block.tcl`), writes its GDS, `build/block/atoll_block.gds`, and checks its antennas with OpenROAD and with the kit's KLayout antenna deck (`flow/antenna.py`). The LEF gives every input its gate area and every output its drain diffusion, which `doc/template.rst` explains. The committed views `lef/atoll.lef`, `lib/*.lib` and `verilog/atoll.v` change only through `make views`, and signoff's `rebuilt` check fails when one differs from the built one. `make check` runs the tests with pytest and then runs `signoff run signoff/atoll.toml`. By default both use every core of the machine, and pytest runs the tests in `JOBS` processes, each test in folders of its own. To use fewer cores, set `JOBS` (for example, `make check JOBS=2`).

| Target | Action |
|---|---|
| `all` | the default, same as `build` |
| `build` | everything that `make` produces |
| `cells` | layouts in `build/gds` and the LEF abstract in `build/lef` |
| `characterise` | extracted netlists in `build/extracted`, tables in `build/characterise`, Liberty in `build/lib` and Verilog in `build/verilog` |
| `views` | copies the built abstract, Liberty and Verilog over the committed views |
| `block` | checks `flow/atoll_block.v`, simulates its ring, places and routes it, writes the block's DEF, database and GDS in `build/block` and checks its antennas, from the cells and views already built |
| `test` | pytest on `tests/`, in `JOBS` processes |
| `signoff` | `signoff run signoff/atoll.toml` |
| `check` | `test`, then `signoff` |
| `mismatch` | writes `doc/mismatch.rst` from the report of the last signoff run |
| `clean` | removes `build/` and the Python caches, and keeps `.venv` |

When you time a design with these cells in OpenSTA or OpenROAD, set `set sta_preset_clear_arcs_enabled 1` before you read the Liberty. Without it OpenSTA disables the `clear` arcs from RESET_B, and its SDF gives them as 0. `doc/characterisation.rst` states each Liberty convention and how each table is measured.

`doc/timing.rst` tells you how to time a ring of these cells in OpenSTA: the loops that OpenSTA cuts by itself, the commands that time one cycle (`flow/time_ring.tcl`) and how to write SDF for a gate-level simulation.

`.ci/run` is the script that CI runs. It installs the missing system packages, checks that the tools above are present, then runs `make cells`, `make characterise`, `make block` and `make check`. Each stage, and each half of `make check`, runs under `.ci/timed`, which prints the stage's wall time and the CPU time (user plus system) of every process that the stage ran. At the end CI prints the open items and a table of these times beside each stage's share of the CPU budget. The budget is set for the whole library, 16 cells and the study, so that CI ends within 60 minutes on a machine with 2 cores. The table marks a stage that is over its share and estimates the run on 2 cores as the install stage's wall time plus half the CPU time of every other stage. It also gives the mean and the largest ngspice analysis time of the sampled runs of each bench, and a run may take at most 2.5 s. You can run CI on your own machine with `bash .ci/run`.

A clean clone at commit 1afdcbc, run with `CI=true HOME=$(mktemp -d) bash .ci/run` on 8 cores, took 9 min 42 s:

| Stage | CPU budget | Wall | CPU | Estimate on 2 cores |
|---|---|---|---|---|
| install | 90 s of wall time | 42 s | 40 s | 42 s |
| cells and views | 1,000 s | 114 s | 331 s | 165 s |
| extraction and characterisation | 1,200 s | 100 s | 641 s | 321 s |
| block | 60 s | 9 s | 15 s | 8 s |
| pytest | 500 s | 89 s | 443 s | 221 s |
| signoff run, library, with the mismatch report | 4,000 s | 228 s | 1,138 s | 569 s |
| signoff run, study | 200 s | not built | | |
| whole run | 60 min on 2 cores | 9 min 42 s | 2,608 s | 22 min 5 s |

In the same run the 100 sampled runs of `keeper_gated` took 1.31 s of analysis time on average and 1.75 s at most, and those of `c2r` 1.22 s and 1.62 s.

## Sign-off

The last line that `signoff` prints is the verdict. Only SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, and `make check` then exits with status 0. SIGNOFF FAIL and SIGNOFF ERROR make `make check` fail. The logs and `report.json` of the last run are in `build/signoff/atoll/`. Its `routed` check runs the kit's DRC and LVS on the test block's GDS and checks that the block holds every row cell as it is now drawn.

The keeper benches `benches/keeper_gated.sp` and `benches/keeper_weak.sp` run on the extracted `atoll_c2_1` and `atoll_c2w_1` at all five corners and over 100 mismatch samples at tt. After a signoff run, `make mismatch` writes the fractions of samples written and held, the 3-sigma margins and every sample that missed into `doc/mismatch.rst`. The test `tests/test_crosscheck.py` compares the bench's `write_ns` and `hold_trip` at tt with a second simulation of the same netlist (`python -m atoll.studies.crosscheck`).

The fanout-of-4 bench `benches/fo4.py` measures the extracted `atoll_inv_1` with and without its wiring capacitors at every corner, for the row `inv_fo4_wiring`. `python -m atoll.studies.comparison` measures ATOLL's cells and the kit's nearest cells on the same benches and writes the table of `doc/comparison.rst`.

`signoff/atoll.toml` tells signoff where the views of each cell are. It includes `signoff/atoll.limits.toml`, which holds the kind, the kit, the corners, the cell list and the bench limits. That file is a locked copy of the project's specification and must not be edited, because signoff's `lock` check compares it byte for byte with the specification.

## Open items

Every open item is a row of `signoff/pending`, with a key and a reason of a few words. A key that begins with `atoll:` names a signoff check and an item, such as `atoll:drc:atoll_c2_1` for a cell that is not drawn yet. Other keys are the project's own items, such as planned faults, documents and review cases. CI prints the list at the end of each run. When an item is done, remove its row, because signoff reports a row that covers no failure as a failure of its own.

## Repository

| Path | Holds |
|---|---|
| `atoll/` | what every stage reads: kit (rule values and layers from the kit's own files), netlist (schematic reader), library (the cell table) |
| `atoll/layout/` | the layout generator: template, place, route, draw, lef, generate, build, picture |
| `atoll/timing/` | characterisation and the timing views: characterise, liberty, verilog, the datasheet table (datasheet), the second simulation of the disable arcs (disable), the whole-path check against ngspice (path), the SDF check (sdf) and the ring's cycle in OpenSTA (ring) |
| `atoll/studies/` | the comparison with the kit's cells (comparison), the mismatch report (mismatch), the second simulation of the keeper bench (crosscheck) and the gated and weak keepers side by side (keepers); the logical-effort study comes with later work |
| `cells/` | the schematics, written directly in SPICE |
| `lef/`, `lib/`, `verilog/` | committed views |
| `benches/` | signoff benches, and the hold and trip method that the C-element benches include (`hold_trip.inc`) |
| `flow/` | test block netlist and its generator and check, OpenROAD script and its settings, GDS merge, antenna checks, block picture, the timing guide's ring script |
| `signoff/` | configurations, locked limits copy, pending list |
| `doc/` | user guide: template, cells, characterisation, test block, timing self-timed blocks, comparison with the kit's cells, the gated and weak keepers side by side (`doc/keepers.rst`), mismatch report, design review; studies come with later work |
| `tests/` | pytest, with inputs written here in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` and the planted faults in `tests/faults/` |
| `.ci/` | the CI script (`run`), its install stage, the stage timer (`timed`) and the budget table (`budget.py`) |
| `build/` | generated layouts, netlists and signoff logs, not committed |
