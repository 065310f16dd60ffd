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

`make test` runs `make block` before the Tcl tests and `signoff run`, and `signoff/at12t.toml` names the ODB and the GDS in its `[routed]` table.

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

The stage is sized for that margin at tt. It is an estimate at 50% points on a single worst path; the stage bench below measures the margin itself.

## Stage bench

The stage bench (`benches/stage.tcl`) measures what the library exists for: the least time by which req_out rises after the data that came with the request has settled. `signoff` runs it at each corner as the command bench `stage` and judges its figure `stage.margin_ps` against the rows stage_margin (tt and ss) and stage_margin_fast (ff, a stretch row). You can run it yourself at one corner with

    make stage                        # tt_025C_1v80
    make stage CORNER=ss_100C_1v60

which builds the block and prints every figure; the run folder holds the extraction, the decks, the waveforms and the table of every launch (`command.log`).

### Extraction

The bench extracts `build/block/at12t_stage.gds` with Magic into its run folder, with the cells' settings (`extract do local`, `ext2spice lvs`, `cthresh 0`, `extresist` at threshold 0 and tolerance 1e-6) and `ext2spice short resistor`, so that two ports joined into one net stay two ports. It flattens the block after erasing the cells' own labels, because their names repeat in every instance, and it connects the extracted subcircuit's ports by name: a missing or unknown port fails the run. It never matches the block against a schematic, so it still runs when the block has lost a cell.

Every net keeps the resistance that `extresist` gives it, with two exceptions:

| Nets | What the bench does | Reason |
|---|---|---|
| VDD and VSS, the power mesh | every supply node that the pin reaches through resistors below 20 ohm is merged into the pin | Magic splits the met1 rails and the met4 and met5 straps into hundreds of small resistors, which made the simulation take about twice as long (27.9 against 14.7 s for the first 60 ns at tt, one core). On this block the mesh lies within 20 ohm of its pins and every other supply node 55 ohm or more away, so the cells' own contacts and rails keep their resistance. |
| any net that reaches no transistor | no resistance | Magic 8.3.629 stops with a segmentation fault in `extresist` on such a net, which the request becomes when the delay cell is lost. |

A rail cut from its strap is not merged, because it then reaches the pin only through the taps and the substrate, kilohms away. At tt the supply model moves the margin as follows, with a 0.1 ns input ramp in the first three rows (design review rows 60 to 62):

| Netlist | Request delay, 20 ns low (ps) | Slowest data, 50% (ps) | Least margin (ps) | Run |
|---|---|---|---|---|
| every net with resistance, the mesh included | 1960.9 | 1595.8 | 286.2 | `signoff sim` of the bench before commit 6964e75, with no net left out |
| the mesh ideal, the cells' rails with resistance | 1958.0 | 1591.8 | 287.6 | the design review's run on commit 6964e75 |
| VDD and VSS with no resistance at all | 1910.5 | 1525.1 | 312.2 | `signoff run` on commit 6964e75 |
| the bench: the mesh ideal, the SDC's input ramp | 1957.3 | 1600.0 | 278.7 | `make stage` on commit 151f892 |

The bench also runs at12t_dlyr_m alone from the netlist that `signoff` extracts (the Liberty's), on the same request with a 10 fF load, and prints its delay as `cell_request_ps`.

### Launches

A launch changes the whole input word at the ports from one token to the next, at the same time as req_in rises. The stage's outputs are ANDs of the low 4, 13 and 22 inputs, so an input is sensitised when every other input is high. The bench launches, for each of the 22 inputs, a fall from the all-high word and the rise back, which moves every output whose cone holds that input, and then the whole word from all high to all low and back: 46 launches. It makes them once with req_in low for 20 ns before each launch and once with 1 ns, the least low time that the delay cell's guide permits, in two ngspice runs of one thread each. The short run starts with one request that changes nothing, so that its first launch also follows a 1 ns low phase.

Every output carries 10 fF and every input ramps from rail to rail in 0.167 ns, because the 0.1 ns input transition of `block/stage.sdc` is a time from 20% to 80% in the Liberty's thresholds. req_in stays high for 8 ns, more than twice the slowest request at ss. For each launch and each output that moves, the bench takes

| Time | Definition |
|---|---|
| settle | the last time at which the output enters the band within 10% of its final rail |
| req_out | the first time at which req_out rises through 50% of VPWR |
| margin | req_out less settle |

An output that ends outside the band fails the run with its launch named, so a stage that computes a wrong word cannot report a margin. An output that should hold but leaves the band and returns counts as a glitch with its own margin. The least margin over every launch is `stage.margin_ps`.

### Results

From `signoff run signoff/at12t.toml` on commit 151f892 (two cores). Times are from the 50% point of the launch's input ramp.

| Corner | Launch | Low (ns) | Output | Settle (ps) | req_out (ps) | Margin (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | d[0] rise, the least | 20 | q[2] rise | 1676.4 | 1955.1 | 278.7 |
| tt_025C_1v80 | d[0] rise | 1 | q[2] rise | 1669.9 | 1953.4 | 283.6 |
| tt_025C_1v80 | word rise | 1 | q[2] rise | 1656.3 | 1951.0 | 294.6 |
| tt_025C_1v80 | d[0] fall, the least falling output | 1 | q[2] fall | 1189.7 | 1954.1 | 764.4 |
| ss_100C_1v60 | d[0] rise, the least | 20 | q[2] rise | 2642.3 | 3240.0 | 597.6 |
| ss_100C_1v60 | d[0] rise | 1 | q[2] rise | 2627.3 | 3235.0 | 607.7 |
| ss_100C_1v60 | word rise | 1 | q[2] rise | 2583.9 | 3231.1 | 647.2 |
| ss_100C_1v60 | d[0] fall, the least falling output | 1 | q[2] fall | 1669.2 | 3235.1 | 1566.0 |
| ff_n40C_1v95 | word rise, the least | 1 | q[2] rise | 1155.0 | 1251.1 | 96.1 |
| ff_n40C_1v95 | word rise | 20 | q[2] rise | 1155.2 | 1251.7 | 96.5 |
| ff_n40C_1v95 | d[0] fall, the least falling output | 1 | q[2] fall | 900.4 | 1254.1 | 353.8 |

| Corner | Least margin (ps) | Row | Verdict |
|---|---|---|---|
| tt_025C_1v80 | 278.7 | stage_margin, at least 0 | met |
| ss_100C_1v60 | 597.6 | stage_margin, at least 0 | met |
| ff_n40C_1v95 | 96.1 | stage_margin_fast (stretch), at least 0 | met |

Each corner gives 168 rows (84 moving outputs in each run), and no output glitched. At tt and ss the slowest launch is the rise of d[0], the carry input of the first group, through all seven groups to q[2]. At ff it is the whole-word rise, which a bench of single-input launches would have missed. A 1 ns low phase brings the request 1.7 ps sooner at tt and 5.0 ps sooner at ss, and the data of the same launch settles 6.5 and 15.0 ps sooner after it, so the short-low launches come out a few picoseconds above the long ones. The margin shrinks at ff, because the delay cell speeds up more than the nand4_1 chain from tt to ff (its request takes 0.64 times as long, the data 0.69 times).

### Hand check

At each corner the bench runs OpenSTA on the routed ODB with the corner's Liberty, the flow's OpenRCX SPEF and `block/stage.sdc`, takes its slowest data path and the request path, and compares their 50% delays with those of the same launch in ngspice (the single-input launch through OpenSTA's start point and edge, after 20 ns low, at OpenSTA's end point). The rows stage_sta_data and stage_sta_request in `signoff/at12t.toml` hold both within 15% at tt.

| Corner | Path | Bench (ps) | OpenSTA (ps) | Difference |
|---|---|---|---|---|
| tt_025C_1v80 | d[0] rise to q[2] | 1600.0 | 1567.8 | +2.05% |
| tt_025C_1v80 | req_in to req_out | 1957.3 | 2005.8 | -2.42% |
| ss_100C_1v60 | d[0] rise to q[2] | 2543.8 | 2507.0 | +1.47% |
| ss_100C_1v60 | req_in to req_out | 3241.7 | 3328.7 | -2.61% |
| ff_n40C_1v95 | d[0] rise to q[2] | 1092.5 | 1081.7 | +1.00% |
| ff_n40C_1v95 | req_in to req_out | 1255.5 | 1282.9 | -2.13% |

The delay cell alone, from the netlist that `signoff` extracts, rises in 1997.2 ps at tt, 3318.4 ps at ss and 1274.9 ps at ff (`cell_request_ps`), 2.0%, 2.4% and 1.5% slower than in the block.

The hand check compares each path at 50%, so it cannot see a wrong sign or threshold in the margin itself. The margin code is therefore tested on PWL waveforms with known crossings (`tests/stage.test`): request after and before the data, both data edges, 1.8 V with 20 ns low and 1.6 V with 1 ns low, every margin within 1 ps of the hand-worked one, the least picked from early and late launches, a launch that settles exactly as req_out crosses 50% (0 ps) and 1 ps later (-1 ps), an output ending at 90.1% and at 89.9% of VPWR, missing, garbled and truncated waveforms, a missing and an unknown port, and extractions that write no netlist.

### The dont_touch fault

The planted fault `tests/faults/no_dont_touch.patch` deletes the delay instance's own `set_dont_touch` line from `block/flow.tcl`. The resizer then removes at12t_dlyr_m as a buffer (RSZ-0026), and req_in and req_out become one net; with `ext2spice short resistor` the bench still sees both ports, joined by a 0 ohm resistor (test block-fault-no-dont-touch). Two `[[fault]]` entries rebuild the block with the patch: no_dont_touch must fail stage_margin, and no_dont_touch_routed must fail the routed check, which misses the delay cell.

In the same `signoff run` (commit 151f892) both entries were caught:

| Fault | Corner | Request delay (ps) | Least margin (ps) | Catch |
|---|---|---|---|---|
| no_dont_touch | tt_025C_1v80 | 0.0, a wire | -1676.5, at d[0] rise to q[2] | stage_margin fails |
| no_dont_touch | ss_100C_1v60 | 0.0, a wire | -2642.1, at d[0] rise to q[2] | stage_margin fails |
| no_dont_touch_routed | | | | routed fails, 9 of 10 items |

The data path is unchanged by the fault (1600.1 ps at tt, against 1600.0 ps without it), so the margin moves by the lost request delay.

## Sign-off

`signoff run signoff/at12t.toml` passes the routed check (the README's CI section names the run): the block uses every row cell of the library as it is drawn now (at12t_inv_1, at12t_buf_2, at12t_nand4_1, at12t_tap, at12t_fill_1, at12t_fill_2 and at12t_dlyr_m), Magic's and KLayout's DRC found no violation, and LVS matched 110 devices. signoff notes that it does not check the block's timing, antennas or density there.

The spec check judges the stage bench's rows (stage_margin at tt and ss, stage_margin_fast at ff, stage_sta_data and stage_sta_request at tt), and the faults check rebuilds the block with the dont_touch fault. In the run on commit 151f892 the spec check took 540 s and the faults check 174 s on two cores, and the whole `signoff run` 717 s (the README's CI section gives the time in CI).

What is not built yet:

| Item | Where it is listed |
|---|---|
| at12t_inv_4, at12t_buf_8, at12t_tiehilo, at12t_dlyr_s and at12t_dlyr_l in the stage | their `library:cell:` rows; each joins the block in the issue that adds it |
| the cells' own rail resistance in the stage bench's extraction | the supply nets keep no resistance (see Extraction); no pending row, as no row of the specification names it |
