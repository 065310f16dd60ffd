# The bundled stage

This page describes at12t_stage, the placed and routed block that the library is signed off with. It is a bundled-data stage of the kind you would build on the at12t row: a data path of at12t_nand4_1, at12t_inv_1 and at12t_buf_2 between data ports, and a request line from req_in to req_out through the matched delay at12t_dlyr_m. OpenROAD places and routes it with the sky130hd platform's technology and power grid, taps from at12t_tap and fill from at12t_fill_2 and at12t_fill_1. Magic then writes its GDS from the routed DEF and the cells as they are drawn now, and `signoff`'s routed check runs the PDK's DRC and LVS on it.

You build it with

    make block

which draws the cells (`make cells`), runs `block/flow.tcl` in OpenROAD and `block/gds.tcl` in Magic, and prints each step's time. It writes into `build/block/`:

| File | Contents |
|---|---|
| at12t_stage.def, at12t_stage.odb | the routed block |
| at12t_stage.v | its netlist with taps and fill, written by OpenROAD |
| at12t_stage.spef | the wiring that OpenRCX extracts with the platform's rules, for the timing report |
| at12t_stage.gds | the block's layout, with the cells' own GDS |
| flow.log, gds.log | the two tools' logs, with the reports quoted below |
| at12t_stage.route_drc.rpt | the detailed router's violations (empty when there is none) |

`make test` runs `make block` before `signoff run`, and `signoff/at12t.toml` names the ODB and the GDS in its `[routed]` table.

## What the stage computes

The data path is the carry chain of a 22-bit incrementer: each output is 1 when every bit below a group boundary is 1. Group 0 is a nand4_1 of d[3:0] and an inv_1; each of groups 1 to 6 is a nand4_1 of the carry out of the group before (on input D, the slowest one on a falling output) and three new bits (on A, B and C), followed by an inv_1. A buf_2 drives each output.

| Output | Function | Gates from d[0] |
|---|---|---|
| q[0] | &d[3:0] | 1 nand4_1, 1 inv_1, 1 buf_2 |
| q[1] | &d[12:0] | 4 nand4_1, 4 inv_1, 1 buf_2 |
| q[2] | &d[21:0] | 7 nand4_1, 7 inv_1, 1 buf_2 |

The request path holds at12t_dlyr_m alone, from the req_in port to the req_out port. No other cell sits beside it, because the resizer keeps a delay cell whose neighbours are dont_touch even when its path fails timing; with the delay between two ports, a lost dont_touch removes it and joins the two ports into one net, which the stage bench then sees.

## Ports

| Port | Direction | Layer | Meaning |
|---|---|---|---|
| d[21:0] | input | met3 | the data word |
| req_in | input | met3 | the request that comes with the data |
| q[2:0] | output | met3 | the carries after bits 3, 12 and 21 |
| req_out | output | met3 | the request, delayed by at12t_dlyr_m on its rising edge |
| VDD | power | met5 | joined to every cell's VPWR and VPB |
| VSS | ground | met5 | joined to every cell's VGND and VNB |

The power net names are those of the platform's power grid script.

## Constraints

`block/stage.sdc` sets an input transition of 0.1 ns on every input and a load of 10 fF on every output, and gives both paths the same budget, as a user who writes one port-to-port budget for the stage would:

    set_max_delay 1.6 -from [get_ports {d[*]}] -to [get_ports {q[*]}]
    set_max_delay 1.6 -from [get_ports req_in] -to [get_ports req_out]

The data path meets it. The request path through at12t_dlyr_m does not, so `repair_timing` sees the matched delay as a path to repair, reports "Unable to repair all setup violations" (RSZ-0062), and leaves the cell in place because of its dont_touch.

## Flow

`block/flow.tcl` runs these steps in one OpenROAD session. It stops only on a tool error, and writes the DEF and ODB whatever masters remain in the design; it does not check the masters itself, because the routed check fails when a row cell is missing.

| Step | Command | What it does here |
|---|---|---|
| read | `read_lef`, `read_liberty`, `read_verilog`, `link_design`, `read_sdc` | the platform's technology LEF, `lef/at12t_site.lef` and every cell LEF in `lef/`, and the typical Liberty |
| floorplan | `initialize_floorplan -site at12t`, the platform's `make_tracks.tcl` | nine rows of 64 sites, a core of 29.44 by 36.72 um, 4.6 um from the die's sides and 4.08 um from its top and bottom, so that the cells' li1 pins lie on the li1 tracks |
| taps | `tapcell -distance 14 -tapcell_master at12t_tap` | taps in a checkerboard, so that every cell lies within 15 um of one |
| power grid | the platform's `pdn.tcl`, `pdngen` | met1 rails on the cells' rails, and met4 and met5 straps; the met5 straps are the VDD and VSS pins |
| pins | `place_pins -hor_layers met3 -ver_layers met2` | the signal pins on the die's edge |
| global placement | `global_placement -density 0.5` | |
| dont_touch | `set_dont_touch` | every instance but the delay cell on one line, and the delay cell on a line of its own |
| repair design | `remove_buffers`, `repair_design` | removes and inserts nothing, as every instance is dont_touch |
| detailed placement | `detailed_placement`, `check_placement` | |
| repair timing | `repair_timing`, `detailed_placement` | reports the request path's violation and changes nothing |
| fill | `filler_placement {at12t_fill_2 at12t_fill_1}` | fills every gap in the rows |
| route | `global_route`, `detailed_route` on met1 to met5 | |
| written | `write_def`, `write_db`, `write_verilog` | |
| reported | `report_cell_usage`, `report_design_area`, `extract_parasitics`, `report_checks` | the figures below |

`block/gds.tcl` reads every cell's GDS from `build/gds` with `gds readonly true`, the platform's technology LEF for its vias, and the routed DEF, and writes `build/block/at12t_stage.gds`. It fails, and writes nothing, when the DEF or the cells' GDS are missing (tests block-gds-no-def and block-gds-no-cells in `tests/block.test`). The flow fails on a netlist cell that the library lacks, and writes no DEF (block-flow-unknown-master).

## Floorplan

![at12t_stage, li1 to met5](images/at12t_stage.png)

The picture shows poly, li1 and met1 to met5 of the routed block, with labels hidden. The met1 rails run along every row boundary. Two met4 straps run up the core at x = 18.17 um (VSS) and 31.74 um (VDD), and two met5 straps (hatched) cross it at y = 17.68 um (VSS) and 31.28 um (VDD). The logic and the delay cell (the widest cell, in the second row from the bottom) sit in the right half, near the right edge where the pin placer put every pin; the rest of each row holds taps and fill. It is written by `klayout -zz -r doc/cell_picture.py -rd gds=build/block/at12t_stage.gds -rd png=doc/images/at12t_stage.png -rd scale=14 -rd labels=no -rd layers=66/20,67/20,68/20,69/20,70/20,71/20,72/20` from the GDS of `make block` on commit 2730f0f.

## Results

The figures below come from `build/block/flow.log` of `make block` on commit 2730f0f, on two cores (`taskset -c 0,1`), where `make block` took 3 s after the cells were drawn, 2.4 s of it in detailed routing.

| Master | Instances | Area (um^2) |
|---|---|---|
| at12t_nand4_1 | 7 | 65.69 |
| at12t_inv_1 | 7 | 39.41 |
| at12t_buf_2 | 3 | 22.52 |
| at12t_dlyr_m | 1 | 52.55 |
| at12t_tap | 11 | 20.64 |
| at12t_fill_2 | 226 | 848.31 |
| at12t_fill_1 | 17 | 31.91 |
| All | 272 | 1081.04 |

| Figure | Value |
|---|---|
| Core | 9 rows of 64 sites, 1081.04 um^2 |
| Utilisation, without fill | 19% (201 um^2, `report_design_area`) |
| Utilisation, with fill | every site of the core: the 272 instances cover 1081.04 um^2 |
| Detailed-route violations | 0 (DRT-0199) |
| Wire length | 528 um: met1 129, met2 218, met3 180, none on li1, met4 or met5 |

Because every site holds a cell, every rail has cells meeting across it, side by side and at corners, so the PDK's DRC on this block checks the implants and wells of cells that meet diagonally (design review row 25).

OpenSTA with the typical Liberty gives these path delays, from the input port's 50% point to the output port's, before placement (the port loads alone) and after routing (with the OpenRCX wiring):

| Path | Before placement (ns) | After routing (ns) |
|---|---|---|
| d to q[0] | 0.328 | 0.363 |
| d to q[1] | 0.883 | 0.978 |
| d to q[2], the slowest data path | 1.410 | 1.568 |
| req_in to req_out, rising | 1.997 | 2.006 |
| Expected margin: request less slowest data | 0.587 | 0.438 |

The stage is sized for that margin at tt. It is an estimate at 50% points on a single worst path. The stage bench (the next issue) measures the margin in ngspice on the extracted block, at tt and ss, from the time at which each data output settles within 10% of its rail, through every sensitisable input and after a short low phase of the request, so expect its figure to be smaller.

## Sign-off

`signoff run signoff/at12t.toml` passes the routed check (the README's CI section names the run): the block uses every row cell of the library as it is drawn now (at12t_inv_1, at12t_buf_2, at12t_nand4_1, at12t_tap, at12t_fill_1, at12t_fill_2 and at12t_dlyr_m), Magic's and KLayout's DRC found no violation, and LVS matched 110 devices. signoff notes that it does not check the block's timing, antennas or density there.

What is not built yet:

| Item | Where it is listed |
|---|---|
| the stage bench, its margin at tt and ss, and at ff as a stretch row | `at12t:spec:stage_margin` and `library:stretch:stage_margin_fast` in `signoff/pending` |
| the planted fault that removes the delay cell's dont_touch | `library:fault:no_dont_touch` |
| at12t_inv_4, at12t_buf_8, at12t_tiehilo, at12t_dlyr_s and at12t_dlyr_l in the stage | their `library:cell:` rows; each joins the block in the issue that adds it |
