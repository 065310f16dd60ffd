# at12t

at12t is a standard-cell library for the SkyWater SKY130 process (sky130A) on a 12-track row, 4.08 um high. It is being built around a tunable asymmetric delay cell for bundled-data pipelines, whose rising edge is delayed by a calibrated time and whose falling edge resets in about one gate delay. Every cell is drawn by Tcl procedures in Magic from the PDK's own device generators, and is signed off by `signoff`.

The library now holds the row template, the central row cells at12t_inv_1, at12t_buf_2, at12t_nand4_1 and at12t_tap, the fill cells at12t_fill_1 and at12t_fill_2, the delay generator and the delay cell at12t_dlyr_m, with their Liberty and Verilog, and a placed and routed bundled stage that uses every one of them (see Bundled stage). The other delay cells, the remaining core cells, the stage's margin bench and the studies follow, and each one that is missing has a row in `signoff/pending`.

## Cells

| Cell | Function | Sites | Size (um) | Devices (W in um; n L = 0.15 um, p L = 0.17 um) |
|---|---|---|---|---|
| at12t_inv_1 | Y = !A | 3 | 1.38 x 4.08 | n 0.65, p 1.00 |
| at12t_buf_2 | X = A | 4 | 1.84 x 4.08 | input n 0.65, p 1.00; output 2 x n 0.65, 2 x p 1.00 |
| at12t_nand4_1 | Y = !(A & B & C & D) | 5 | 2.30 x 4.08 | 4 x n 0.65 in series, 4 x p 1.00 |
| at12t_tap | ties VPWR to the n-well and VGND to the p-well | 1 | 0.46 x 4.08 | none |
| at12t_fill_1 | row fill: rails, n-well and implants | 1 | 0.46 x 4.08 | none |
| at12t_fill_2 | row fill: rails, n-well and implants | 2 | 0.92 x 4.08 | none |
| at12t_dlyr_m | Y = A, rising edge delayed 2.00 ns at tt, with a 0.1 ns input ramp and 10 fF | 28 | 12.88 x 4.08 | 22 devices, Mn2 W = 0.61 um, L = 4.52 um in 4 segments (see `doc/dlyr.md`) |

Each logic cell is as wide as the PDK's sky130_fd_sc_hd cell of the same function, so its area is 1.5 times the PDK cell's, the ratio of the row heights. The p devices are pfet_01v8 at 0.17 um, where the PDK's cells use pfet_01v8_hvt at 0.15 um. The longer channel cuts the leakage of a p device that is off by about 23 times at tt, and the cells still rise faster than the PDK's. `doc/kit_comparison.rst` compares delay, input capacitance, energy and leakage with the PDK's cells, and at12t_dlyr_m with three sky130_fd_sc_hd__dlygate4sd3_1 in series at tt.

The Liberty files `lib/at12t_tt_025C_1v80.lib`, `lib/at12t_ss_100C_1v60.lib` and `lib/at12t_ff_n40C_1v95.lib` and the Verilog models in `verilog/at12t.v` are generated from the extracted cells (see `doc/characterisation.rst`). The models' specify blocks give separate rise and fall delays, which Icarus Verilog applies only with `-gspecify`. at12t_dlyr_m is marked `dont_use` and has a footprint of its own, so synthesis and the resizer never insert it. That does not keep the resizer from removing it, so you must set `set_dont_touch` on every delay instance before any optimisation in OpenROAD (see Using the library). You instantiate it in your netlist where a request line needs its delay, and keep its input low for at least 1 ns between tokens. You cannot synthesise onto the library yet, because it has no 2-input gate.

The length was picked from a sweep of extracted inv_1 and nand4_1 from 0.15 to 0.20 um against the PDK's cells (`make p-length`, `doc/p_length.rst`), as the longest whose rise delay stays at or below the PDK cell's at tt and ss. At 0.18 um inv_1 rises 0.1 ps later than the PDK's inverter at tt, and nand4_1 would need six sites. The cells still leak more than twice as much as the PDK's when a p device is off: up to 8 times at tt and 236 times at ss, 100 C, where the high-threshold device gains most. No length up to 0.20 um reaches twice the PDK's leakage at ss while it keeps the rise delay, so this stays an open row in `signoff/pending`.

buf_2's input stage is as wide as one finger of its output stage (n 0.65 um, p 1.00 um), so its A pin loads its driver with 2.96 fF at tt, 1.54 times the PDK's buf_2 (`make compare`). A narrower stage needs a step in each diffusion strip, 0.075 um from its own gate and 0.25 um from the wider output gate, and at a p length of 0.17 um that step does not fit in four sites. The full-width stage keeps the cell at the PDK's width. Every gate sits on one contacted pitch of 0.44 um, and the input stage shares its supply contact with the first output finger.

In at12t_nand4_1, input A drives the n device next to Y and input D the one next to VGND, so D is the slowest input on a falling output. Logic cells have no well taps. Place at12t_tap so that every cell lies within 15 um of one along both wells, and fill every gap in a row with at12t_fill_2 and at12t_fill_1 (OpenROAD's `filler_placement {at12t_fill_2 at12t_fill_1}`): a gap of one to three sites leaves the n-wells of its neighbours closer than the 1.27 um that the PDK's rules allow, and a wider one leaves an n-well island with no tap. The fill cells carry the rails, a full-width n-well and the template's implants, and no device.

Each cell has the ports of its schematic in `schematics/`, in this order: inputs, output, VPWR, VGND, VPB, VNB. Magic merges the tap's body labels into its supplies, so the tap's LEF has VPWR and VGND only. The fill cells tie nothing, so their LEF has all four.

## Using the library

You read the library into OpenSTA, OpenROAD and Icarus Verilog as you would any set of Liberty, LEF and Verilog files. Every example in this section is run by `tests/usage.test` (part of `make tcltest`), and the figures below come from that file on commit 6675a6d. The test needs `sta`, `openroad` and `yosys` on your PATH, and the OpenROAD flow's sky130hd platform under `FLOW_HOME` (default `/opt/orfs/flow`).

### Static timing

`tests/cases/usage/request.v` is a small request line, in which at12t_inv_1 drives at12t_dlyr_m and a second at12t_inv_1 drives the output port. These OpenSTA commands read it with the typical Liberty and report the path for both edges:

    read_liberty lib/at12t_tt_025C_1v80.lib
    read_verilog tests/cases/usage/request.v
    link_design request
    report_checks -unconstrained -endpoint_path_count 2 -digits 3

They are kept in `tests/cases/usage/request_sta.tcl`, so you can run them with `sta -no_init -exit tests/cases/usage/request_sta.tcl`. OpenSTA gives the delay cell distinct rise and fall delays behind inv_1 (test usage-sta-example):

| Edge at u_delay/Y | Delay (ns) |
|---|---|
| rise | 1.947 |
| fall | 0.105 |

The netlist's ports have no input slew and no load, so set them with `set_input_transition` and `set_load` when you time a design of your own.

### Simulation

Each model in `verilog/at12t.v` gives its cell's delays in a specify block, at an input slew of 0.1 ns and a load of 0.01 pF. Icarus Verilog applies them only when you compile with `-gspecify`:

    iverilog -gspecify -o build/dlyr_m_tb.vvp tests/cases/verilog/dlyr_m_tb.v verilog/at12t.v
    vvp -n build/dlyr_m_tb.vvp

The testbench raises and lowers the delay cell's input and prints when Y follows. With `-gspecify`, Y rises 1.998 ns and falls 0.140 ns after A, the model's delays at the testbench's 1 ps precision (test usage-icarus-specify). Without the option, Y follows A with no delay at all (usage-icarus-plain), so a bundled-data pipeline loses its matched delay in simulation.

### Placement and optimisation

at12t_dlyr_m is marked `dont_use`, which keeps the resizer from inserting it but not from removing it. Its function is Y = A, so OpenROAD treats it as a buffer. You must set `set_dont_touch` on every delay instance before any optimisation (`remove_buffers`, `repair_design`, `repair_timing`):

    set_dont_touch [get_cells -hierarchical -filter "ref_name == at12t_dlyr_m" *]

`tests/cases/usage/request_openroad.tcl` reads the sky130hd platform's technology LEF, the library's LEF files and the typical Liberty, and floor-plans the request line on the at12t site. It constrains the path to 1 ns, so that the delay cell shows as a setup violation, and then runs `remove_buffers`, placement, `repair_design` and `repair_timing` in that order. The table shows whether u_delay is still there after each step.

| Run | After remove_buffers | After repair_timing | Worst slack (ns) | Test |
|---|---|---|---|---|
| with `set_dont_touch` | kept | kept | -1.104 | usage-openroad-kept |
| without `set_dont_touch` | removed | removed | 0.928 | usage-openroad-removed |
| without `set_dont_touch` and without `remove_buffers` | kept | removed | 0.915 | usage-openroad-repair-timing |
| `dont_touch : true` on the cell in a copy of the Liberty, no `set_dont_touch` | removed | removed | 0.928 | usage-openroad-liberty-dont-touch |

With `set_dont_touch`, `repair_timing` leaves the cell in place, and the path keeps its violation. A `dont_touch` attribute in the Liberty does not keep the cell, so the command on the instances is needed. Until the bundled-stage issue, the test of the last row wrote its copy of the Liberty without the attribute, because its insertion left the text unchanged; it now counts the attribute in the delay cell's own group of the copy, and the row's figures are those of that corrected test.

### Synthesis

You cannot synthesise onto the library yet, and have to write your netlists from its cells by hand. ABC's mappers need a 2-input gate, and at12t_inv_1, at12t_buf_2 and at12t_nand4_1 cover no 2-input cut. On a two-input AND (`tests/cases/usage/and2.v`), Yosys's `abc -liberty lib/at12t_tt_025C_1v80.lib` aborts on an assertion in ABC's mapper (`pDp->D < SCL_INFINITY || pDn->D < SCL_INFINITY`), and ABC's older `map` stops with "Please make sure that the supergate library has equivalents of AND2 or NAND2" (tests usage-yosys-at12t and usage-yosys-at12t-map).

The cause is the cell set, not the file. The PDK's typical sky130_fd_sc_hd Liberty, with every cell but inv_1, buf_2 and nand4_1 passed to `abc` as `-dont_use`, aborts in the same way (usage-yosys-pdk-three). Once nand2_1 is allowed as well, the AND maps onto one nand2_1 and one inv_1, and with nor2_1 instead, onto one nor2_1 and two inv_1 (usage-yosys-pdk-nand2 and usage-yosys-pdk-nor2). Either 2-input gate lifts the abort. The library's own at12t_nand2_1 and at12t_nor2_1 come in a later release.

## Bundled stage

`make block` places and routes at12t_stage, a bundled-data stage on the at12t row, with OpenROAD and the sky130hd platform, and Magic writes its GDS. Its data path is the carry chain of a 22-bit incrementer in at12t_nand4_1, at12t_inv_1 and at12t_buf_2, and its request runs from req_in through at12t_dlyr_m alone to req_out. Taps and fill are placed by the flow, so the block uses every row cell of the library, and `signoff`'s routed check runs the PDK's DRC and LVS on it in CI. In OpenSTA at tt its slowest data path takes 1.568 ns after routing and the request 2.006 ns, so the stage is sized for a margin of about 0.44 ns. `doc/block.md` gives its ports, the flow's steps, a picture of the floorplan and the results.

The stage bench (`benches/stage.tcl`) extracts the routed block with Magic and simulates it in ngspice at each corner of the specification: for every input, a fall and a rise with the others high, and the whole word down and up, each launched with the request after 20 ns and after 1 ns low. It prints the least time by which req_out rises after the data settles within 10% of its rail, which the row stage_margin holds at or above 0 at tt and ss. `signoff run` on commit 151f892 measured 278.7 ps at tt, 597.6 ps at ss and 96.1 ps at ff, and the slowest data path and the request path came within 2.1% and 2.4% of OpenSTA's at tt. With the planted fault that drops the delay cell's dont_touch, the margin falls to -1676.5 ps at tt. Run it yourself with `make stage` (`CORNER=ss_100C_1v60` for another corner).

## Delay cell

The delay cell's circuit is sized at schematic level. `schematics/dlyr.tcl` writes its subcircuit for a given length of Mn2, the resistor that sets the delay, and `make sizing` simulates it over corners, temperature and the preceding low time against chains of at12t_nand4_1. The generator `at12t::dlyr L ?name?` in `cells/dlyr.tcl` draws a delay cell for a length of Mn2 and writes its schematic from the same template, so the committed `schematics/at12t_dlyr_*.spice` are generated files. `doc/dlyr.md` describes the circuit, the device sizes, the layout and the results.

The delay cell keeps the template's n-well and implant edges at every length. Its low-threshold devices start 0.37 um above VGND, so their implant stays 0.19 um inside the cell, and Mn2 is 0.61 um wide, so its two rows of segments fit between there and 0.34 um below the n-well edge. Every extracted delay, level and energy figure of the library includes wire resistance, because signoff extracts every cell with `parasitics = "rc"`. Leakage is the exception: the comparison benches read it at the operating point from a netlist extracted without wire resistance, because at DC the wires carry no drop worth a fA, and a wire under an ohm on a node at 1.8 V blurs the supply's current by about 1 fA in double precision. On nand4_1 with every input high at tt the two netlists differ by about 2 fA in 100 pW.

## Delay cells of your own length

You can build a delay cell for any length of Mn2 from 0.15 to 10 um, the longest that fits in two rows:

    make dlyr L=3.2

The length is in um and is rounded to the 0.005 um grid after it has been checked. The cell is named after the rounded length (at12t_dlyr_3p200) unless you give it a name with `NAME=at12t_dlyr_xyz`. It is drawn in a Magic run of its own, and its views go into a folder of its own, `build/dlyr/NAME/`:

| File | Contents |
|---|---|
| NAME.gds | layout |
| NAME.lef and at12t_site.lef | abstract and site |
| NAME.spice | schematic, written from the template in `schematics/dlyr.tcl` |
| NAME.toml | sign-off configuration that lists this cell only, generated by `cells/build.tcl`, with the solver options of `signoff/at12t.toml` |
| NAME_bench.spice | the dlyr bench (`benches/dlyr.spice`) with this cell in place of at12t_dlyr_m, also generated |

Nothing is written to `build/gds`, `build/lef` or `build/schematics`, so the check rebuilt and `make views` never see the cell. The configuration includes the library's limits, extracts with wire resistance (`parasitics = "rc"`) and takes its `[spice]` options from `signoff/at12t.toml` when it is written, so your cell is simulated exactly as the library's cells are.

When you build a cell under a name that already has a folder, the folder is emptied first, so no view or extracted netlist of the earlier cell is left beside the new one. `make dlyr` then prints a line such as `build: at12t_dlyr_x replaces the cell of L = 2.500 um in build/dlyr/at12t_dlyr_x`. To extract the cell, pass it to `signoff extract`:

    signoff extract build/dlyr/at12t_dlyr_3p200/at12t_dlyr_3p200.toml at12t_dlyr_3p200 \
        --to build/dlyr/at12t_dlyr_3p200/extracted

This writes `extracted/at12t_dlyr_3p200.spice` in the cell's folder in a few seconds. Note that `--to` must not be the cell's folder itself, because signoff will not write over the schematic there.

To get the cell's figures after extraction, run its bench through signoff:

    signoff sim build/dlyr/at12t_dlyr_3p200/at12t_dlyr_3p200.toml dlyr_user

It extracts the cell and prints its rising and falling delay, levels and recovery at the specification's three corners (`dlyr_rise_ns`, `dlyr_fall_over_rise`, `dlyr_low_mv`, `dlyr_high_mv`, `dlyr_recovery_pct`), in about 15 s. Add `--corner tt_025C_1v80` for the typical corner alone. The cell at 3.2 um rises in 1.485 ns at tt (test dlyr-user-sim in `tests/dlyr_user.test`, commit f096816).

The generator refuses the inputs below before anything is drawn, and `make dlyr` prints its message, starting with `dlyr:`, and fails.

| Input | Refused |
|---|---|
| L | empty, not a decimal number, infinite or NaN (also 1e400, which overflows) |
| L | below 0.15 or above 10 um as typed, before rounding, so 0.1499 and 10.001 are refused |
| NAME | not matching `at12t_[a-z0-9_]+` |
| NAME | the name of a library cell, such as at12t_inv_1, which only `make cells` draws |
| NAME | the name of a file in the library's folders (`lef`, `lib`, `schematics`, `verilog`, `calibration` and their twins in `build/`, with `build/extracted`), in any case, such as at12t_site or at12t_tt_025c_1v80, because the cell's files would take the same names |
| NAME | a name already drawn in the same Magic session, because Magic would keep the first layout |

`make cells`, `make dlyr` and `make lib` check for the PDK before Magic or ngspice starts. When `PDK_ROOT` does not hold the sky130A set-up, they stop with one line that names the missing file, for example `cells: /x/sky130A/libs.tech/magic/sky130A.magicrc is missing; PDK_ROOT is '/x' and must hold the sky130A PDK`.

## Row template

The template is one Tcl file, `tech/at12t.tcl`. It holds the constants below and the procedures that draw rails, wells, implants, boundary, devices, poly contacts and pins, which every cell generator calls. Each logic cell's generator also writes its schematic from the template (`at12t::schematic`), so every file in `schematics/` is generated.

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
| P-device length | 0.17 um for every logic cell (`at12t::p_length`). A length below 0.15 um, past 0.5 um or off the 0.005 um grid is refused. nand4_1 and buf_2 need it in 0.01 um steps, so that their n devices share the p devices' pitch, and buf_2 needs 0.17 um or more, below which its output bar has no room between its inner node's contact and its far supply contact |
| Diffusion contacts | 0.05 um from the gate (the standard-cell value of licon.11, which applies under areaid.standardc), so gates that share a contact sit at a pitch of 0.27 um plus the gate length, 0.44 um for the p devices |
| Body pins | VPB on the n-well, VNB on the p-well |
| Boundary | areaid.standardc (81/4) over the whole cell |
| Poly contacts | centred at least 0.32 um from a side edge, so that npc stays 0.27 um from a neighbour's |

The n-well edge leaves n diffusion room from about 0.3 to 1.87 um, and from 0.37 um for low-threshold devices, which holds two stacked rows of Mn2 segments 0.61 um wide in the delay cell. The implant edges are the same in every logic cell, so cells abut and flip without implant spacing errors. Because n+ runs past VGND and p+ past VPWR in every cell, the tap included, two cells that meet across a rail overlap there, also when they meet only diagonally. The tap's islands stop 0.38 um short of the logic cells' implant of the same kind. Diffusion ends 0.135 um inside a cell's side edge, half the 0.27 um diffusion spacing.

## Building and testing

You need the tools below on your PATH and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

| Command | What it does |
|---|---|
| `make` | builds every cell and the bundled stage (`make cells` and `make block`) |
| `make cells` | builds every cell from its Tcl generator into `build/gds/` and `build/lef/`, in one Magic run for each cell |
| `make block` | builds every cell, places and routes the bundled stage with OpenROAD and writes its GDS with Magic into `build/block/` (see `doc/block.md`) |
| `make dlyr L=3.2` | builds a delay cell with Mn2 3.2 um long, and a sign-off configuration for it, into `build/dlyr/NAME/` (see Delay cells of your own length) |
| `make lib` | builds, extracts every cell with `signoff extract`, characterises it at tt, ss and ff into `build/lib/` and writes the Verilog models into `build/verilog/at12t.v` (see `doc/characterisation.rst`) |
| `make lib-midpoints` | characterises, then simulates every cell again between the points of the committed Liberty tables and writes `build/lib_midpoints/report.txt` |
| `make views` | builds and characterises, then copies the LEF files into `lef/`, the generated schematics into `schematics/`, the Liberty files into `lib/` and the Verilog models into `verilog/`, which are committed |
| `make test` | runs `make tcltest`, `make sizing`, `make block` and `make signoff` in turn |
| `make tcltest` | runs `make lib`, then the Tcl tests in `tests/` under Magic, and writes their report to `build/tcltest.out` |
| `make signoff` | builds every cell and the bundled stage, runs `signoff run signoff/at12t.toml`, and prints `signoff/pending` |
| `make sizing` | simulates the delay cell's schematic at tt, ss and ff and over temperature, with the nand4_1 chains, prints every figure and fails on a miss that `signoff/pending` does not list |
| `make compare` | simulates the library's cells and the PDK's on the same bench and writes `doc/kit_comparison.rst` |
| `make p-length` | draws inv_1 and nand4_1 with their p devices from 0.15 to 0.20 um in `build/p_length/`, extracts and simulates them beside the PDK's cells and writes `doc/p_length.rst` |
| `make nand4-word` | extracts at12t_nand4_1 and prints its output fall through one input and with the whole word switching (a design review run) |
| `make clean` | removes `build/` |

`make test` fails when a Tcl test fails or when `signoff` ends in SIGNOFF FAIL or SIGNOFF ERROR. The Tcl tests end with a line "N passed, N failed".

Each cell is drawn in a Magic run of its own. Magic 8.3 has dropped the second n+ mask hint of the tap when the other cells were drawn before it in the same run, so the build never shares a run between cells.

Nothing that the build writes goes over a committed file. After a change to a generator or to the characteriser, run `make views` and commit `lef/`, `schematics/`, `lib/` and `verilog/`. The check rebuilt holds every committed LEF, generated schematic, Liberty file and Verilog model equal to the one just built (Liberty figures within 1% or 0.5 ps), so a stale one fails CI.

A Tcl test that fails and stays in is listed in `tests/misses` with its reason. Its failure is reported and does not fail the run, and a listed test that passes, or a name that no test has, fails it.

Each line of `tests/misses` holds a test name (letters, digits, `.`, `_` and `-`) and then the reason. A line without a reason, a name listed twice or a missing misses file fails the run, as does an error while a test file is read. You can run the runner on another folder with `tclsh tests/all.tcl --dir FOLDER --misses FILE --out FILE`, which `tests/misses_runner.test` does to test the runner itself.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC, abutment, LVS, extraction, LEF, originality, the models against the transistors, the specification rows, the committed views and the planted faults |
| Magic 8.3 with the sky130A set-up | drawing every cell, GDS and LEF |
| netgen, ngspice 45, KLayout | called by `signoff` for LVS, simulation and the PDK's DRC deck; ngspice also runs the characteriser and the benches |
| Icarus Verilog (`iverilog`, `vvp`) | the tests of the delay cell's Verilog model |
| OpenROAD, with the sky130hd platform of the OpenROAD flow under `FLOW_HOME` | placing and routing the bundled stage (`make block`), the stage bench's OpenSTA hand check, and the tests of the examples under Using the library |
| OpenSTA (`sta`) and Yosys | the tests of the examples under Using the library |
| GNU make, bash, tclsh 8.6 | the build, the benches and CI |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, so the library is not signed off yet.

## Sign-off status

The library is not signed off yet. `signoff run signoff/at12t.toml` on commit 02817b6 ends in SIGNOFF OPEN. drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, rebuilt and faults pass on the seven cells, the routed check passes on the bundled stage (every row cell used, DRC and LVS clean), at12t_dlyr_m meets its five specification rows at every corner, the tap and the fill cells meet their own rows, and the bundled stage meets stage_margin at tt and ss (and the stretch row stage_margin_fast at ff). What keeps the verdict open is on the pending list:

| Check | Why it is open |
|---|---|
| spec | no at12t_dlyr_s or at12t_dlyr_l and no track bench yet |

The project's own open rows include the logic cells' leakage, which is still up to 8 times the PDK cells' at tt and 236 times at ss (see Cells), four points between the Liberty grid's points where inv_1's fall misses a fresh simulation (see `doc/characterisation.rst`), and the delay cell's low pulse width, which the arcs check cannot judge on a combinational cell, so the Liberty carries none.

## Open items

`signoff/pending` lists every check, specification row, cell, planted fault and review case that is not met or not built yet, one a line with its reason. Rows that start with `at12t:` are read by `signoff`; rows that start with `library:` are the project's own. `make test` prints the list at the end of every run. The design review and the case behind each `library:review:` row are in `doc/design_review.rst`.

## CI

`.ci/run` installs the Debian packages it uses, checks that every tool and the PDK are present, and runs `make test` from an empty `build/`. Each stage prints its elapsed time.

A whole run of `.ci/run` on a clean clone of commit 02817b6, with HOME set to an empty folder, an `env -i` environment and the run held to two cores (`taskset -c 0,1`), took 1294 s. The budget is 60 minutes for the whole run, 8 minutes for the characterisation of the three corners, 4 minutes for `make sizing`, 5 minutes for the block flow and its GDS and 25 minutes for `signoff run` with its planted faults, and it is timed again as the calibration and the studies are added.

| Stage | Time on two cores |
|---|---|
| Cells (`make cells`) | 7 s |
| Extraction and characterisation (`make lib`) | 306 s |
| Block flow and GDS (`make block`) | 4 s |
| Tcl tests (`make tcltest`), 516 passed and 1 listed miss | 155 s |
| `make sizing` | 133 s |
| `signoff run`, with the stage bench at three corners and seven planted faults | 689 s |
| Whole run | 1294 s |

In that run the spec check took 505 s, most of it the stage bench, which runs 92 launches at each corner in two ngspice runs, and the faults check 181 s, most of it the dont_touch fault's stage bench at tt and ss.

`make compare`, `make p-length` and `make lib-midpoints` are not part of CI. The comparison page and the p-length page each give the commit and run time of the run that made them (101 s for `make compare` on commit b0f3645, 141 s for `make p-length` on commit 71c87d9).
