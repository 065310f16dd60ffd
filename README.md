# at12t

at12t is a standard-cell library for the SkyWater SKY130 process (sky130A) on a 12-track row, 4.08 um high. It is being built around a tunable asymmetric delay cell for bundled-data pipelines, whose rising edge is delayed by a calibrated time and whose falling edge resets in about one gate delay. Every cell is drawn by Tcl procedures in Magic from the PDK's own device generators, and is signed off by `signoff`.

The library now holds the row template, four central row cells, the delay generator and the delay cell at12t_dlyr_m. The other delay cells, the remaining core cells, the characterisation and the routed block follow, and each one that is missing has a row in `signoff/pending`.

## Cells

| Cell | Function | Sites | Size (um) | Devices (W in um, L = 0.15 um) |
|---|---|---|---|---|
| at12t_inv_1 | Y = !A | 3 | 1.38 x 4.08 | n 0.65, p 1.00 |
| at12t_buf_2 | X = A | 4 | 1.84 x 4.08 | input n 0.42, p 0.65; output 2 x n 0.65, 2 x p 1.00 |
| at12t_nand4_1 | Y = !(A & B & C & D) | 5 | 2.30 x 4.08 | 4 x n 0.65 in series, 4 x p 1.00 |
| at12t_tap | ties VPWR to the n-well and VGND to the p-well | 1 | 0.46 x 4.08 | none |
| at12t_dlyr_m | Y = A, rising edge delayed 2.07 ns at tt | 29 | 13.34 x 4.08 | 25 devices, Mn2 L = 5.025 um in 4 segments (see `doc/dlyr.md`) |

Each logic cell is as wide as the PDK's sky130_fd_sc_hd cell of the same function, so its area is 1.5 times the PDK cell's, the ratio of the row heights. The p devices are pfet_01v8, where the PDK's cells use pfet_01v8_hvt. `doc/kit_comparison.rst` compares delay, input capacitance, energy and leakage with the PDK's cells.

buf_2's input stage has about a third of the output stage's gate width (1.07 um against 3.30 um), so it drives its own load at a fanout of about 3. Its source is shared with the first output finger, and that finger's wider diffusion steps back 0.075 um from the input gate.

In at12t_nand4_1, input A drives the n device next to Y and input D the one next to VGND, so D is the slowest input on a falling output. Logic cells have no well taps. Place at12t_tap so that every cell lies within 15 um of one along both wells.

Each cell has the ports of its schematic in `schematics/`, in this order: inputs, output, VPWR, VGND, VPB, VNB. Magic merges the tap's body labels into its supplies, so the tap's LEF has VPWR and VGND only.

## Delay cell

The delay cell's circuit is sized at schematic level. `schematics/dlyr.tcl` writes its subcircuit for a given length of Mn2, the resistor that sets the delay, and `make sizing` simulates it over corners, temperature and the preceding low time against chains of at12t_nand4_1. The generator `at12t::dlyr L ?name?` in `cells/dlyr.tcl` draws a delay cell for a length of Mn2 and writes its schematic from the same template, so the committed `schematics/at12t_dlyr_*.spice` are generated files. `doc/dlyr.md` describes the circuit, the device sizes, the layout and the results.

The delay cell departs from the template in two places. Its low-threshold devices start 0.37 um above VGND, and the n-well edge is raised to 2.28 um over Mn2's string, from the cell's left edge to just past the string.

## Row template

The template is one Tcl file, `tech/at12t.tcl`. It holds the constants below and the procedures that draw rails, wells, implants, boundary, devices, poly contacts and pins, which every cell generator calls.

| Item | Value |
|---|---|
| Row height | 4.08 um (12 tracks of 0.34 um) |
| Site | `at12t`, 0.46 by 4.08 um, CLASS CORE, SYMMETRY Y (`lef/at12t_site.lef`) |
| Cell symmetry | X Y |
| Power rails | met1, 0.48 um wide, centred on the top (VPWR) and bottom (VGND) edges, with li1 0.17 um wide under them and an mcon on every li1 track |
| Signal pins | li1, centred on li1 tracks at x = 0.23 + 0.46 k and y = 0.17 + 0.34 j |
| N-well | from y = 2.21 um to 0.19 um past the top edge, and 0.19 um past each side |
| Implants | n+ from 0.19 um below the bottom edge to y = 2.21 um and p+ from there to 0.19 um past the top edge, across the whole cell |
| Tap implants | a p+ island from 0.19 to 1.83 um and an n+ island from 2.59 to 3.89 um round the well ties, an n+ strip from -0.19 to 0.19 um across VGND and a p+ strip from 3.89 to 4.27 um across VPWR |
| Diffusion contacts | 0.05 um from the gate (the standard-cell value of licon.11, which applies under areaid.standardc), so gates that share a contact sit at a 0.42 um pitch |
| Body pins | VPB on the n-well, VNB on the p-well |
| Boundary | areaid.standardc (81/4) over the whole cell |
| Poly contacts | centred at least 0.32 um from a side edge, so that npc stays 0.27 um from a neighbour's |

The n-well edge leaves n diffusion room from about 0.3 to 1.87 um, which holds two stacked segments of a long Mn2 in the delay cell. The implant edges are the same in every logic cell, so cells abut and flip without implant spacing errors. Because n+ runs past VGND and p+ past VPWR in every cell, the tap included, two cells that meet across a rail overlap there, also when they meet only diagonally. The tap's islands stop 0.38 um short of the logic cells' implant of the same kind. Diffusion ends 0.135 um inside a cell's side edge, half the 0.27 um diffusion spacing.

## Building and testing

You need the tools below on your PATH and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | builds every cell from its Tcl generator into `build/gds/` and `build/lef/`, in one Magic run for each cell |
| `make views` | builds, then copies the LEF files into `lef/` and the delay cells' schematics into `schematics/`, which are committed |
| `make test` | runs the Tcl tests and `make sizing`, builds every cell, runs `signoff run signoff/at12t.toml`, and prints `signoff/pending` |
| `make sizing` | simulates the delay cell's schematic at tt, ss and ff and over temperature, with the nand4_1 chains, prints every figure and fails on a miss that `signoff/pending` does not list |
| `make compare` | simulates the library's cells and the PDK's on the same bench and writes `doc/kit_comparison.rst` |

`make test` fails when a Tcl test fails or when `signoff` ends in SIGNOFF FAIL or SIGNOFF ERROR. The Tcl tests end with a line "N passed, N failed".

Each cell is drawn in a Magic run of its own. Magic 8.3 has dropped the second n+ mask hint of the tap when the other cells were drawn before it in the same run, so the build never shares a run between cells.

Nothing that the build writes goes over a committed file. After a change to a generator, run `make views` and commit `lef/` and `schematics/`. The check rebuilt holds every committed LEF and generated schematic equal to the one just built, so a stale one fails CI.

A Tcl test that fails and stays in is listed in `tests/misses` with its reason. Its failure is reported and does not fail the run, and a listed test that passes, or a name that no test has, fails it.

Each line of `tests/misses` holds a test name (letters, digits, `.`, `_` and `-`) and then the reason. A line without a reason, a name listed twice or a missing misses file fails the run, as does an error while a test file is read. You can run the runner on another folder with `tclsh tests/all.tcl --dir FOLDER --misses FILE --out FILE`, which `tests/misses_runner.test` does to test the runner itself.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC, abutment, LVS, extraction, LEF, originality, the committed views, the planted faults, and later the models and the specification rows |
| Magic 8.3 with the sky130A set-up | drawing every cell, GDS and LEF |
| netgen, ngspice 45, KLayout | called by `signoff` for LVS, simulation and the PDK's DRC deck |
| GNU make, bash, tclsh 8.6 | the build, the benches and CI |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the library is not signed off yet.

## Open items

`signoff/pending` lists every check, specification row, cell, planted fault and review case that is not met or not built yet, one a line with its reason. Rows that start with `at12t:` are read by `signoff`; rows that start with `library:` are the project's own. `make test` prints the list at the end of every run. The design review and the case behind each `library:review:` row are in `doc/design_review.rst`.

## CI

`.ci/run` installs the Debian packages it uses, checks that every tool and the PDK are present, and runs `make test` from an empty `build/`. Each stage prints its elapsed time.

A whole run of `.ci/run` on a clean clone of commit 55c851a, with HOME set to an empty folder, an `env -i` environment and the run held to two cores (`taskset -c 0,1`), took 271 s: 95 s in the Tcl tests, 131 s in `make sizing`, 5 s building the cells and 40 s in `signoff run` with its four planted faults. `make sizing` must stay under 3 minutes on two cores. The budget of 60 minutes is timed again as the characterisation, the block and the studies are added. `make compare` is not part of CI and took 18 s.
