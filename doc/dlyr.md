# The at12t delay cell

The delay cell delays the rising edge of its input A by a time set by the length L of one device, Mn2, and passes the falling edge in about one gate delay. It is the reference paper's tunable delay element (*Tunable Delay Element for Low Power VLSI Circuit Design*, by Yang, Chao and Lin, section II), re-sized for the sky130A 1.8 V devices. This page describes the circuit, its sizing at schematic level and the layout that the generator `dlyr L` draws. The calibration table comes later.

## Circuit

The cell has three parts.

| Part | Devices | Job |
|---|---|---|
| Delay adjuster | Mp1, Mn3, Mn2, Mn1 and the resets Mr0 to MrN | an inverter whose pull-down runs through the diode Mn3 and the resistor Mn2, so its output S1 falls slowly |
| Reduced-swing delay line | Mp3, Mp2, Mn4, Mp4, Mp5 | two stages (S1 to S2, S2 to S3) whose diodes Mp2 and Mp4 limit the swing and the current |
| Fast-reset driver | Mn5, Mn6, Mp6, Mpo, Mno | pulls S3 down when S2 rises and A is still high, pulls S3 up as soon as A falls, and drives Y |

The pull-down stack of the adjuster runs S1, Mn3, Mn2, Mn1, VGND. The diode sits above Mn2, so Mn2 has its source near ground and its full gate drive. Mn2's part of the delay then grows with temperature like a logic path, and it balances the threshold-set part, which shrinks. The switch Mn1 sits at the bottom, so S1 never shares charge with Mn2's long channel when A rises.

Mn2 is written as a string of segments in series, each a device of its own, because the PDK's models are quasi-static and a single long device dumps its channel charge onto its terminals at once. A pull-up reset on A sits on both ends of Mn2 and on every joint between segments, so every node of the string starts from VPWR whatever the length of the preceding low phase.

### Devices

Every device has L = 0.15 um except Mn2. Only Mn2 changes between delay cells.

| Device | Type | W (um) | L (um) | Drain, gate, source | Role |
|---|---|---|---|---|---|
| Mp1 | pfet_01v8 | 1.00 | 0.15 | S1, A, VPWR | restores S1 when A falls |
| Mn3 | nfet_01v8_lvt | 2.00 | 0.15 | S1, S1, N3 | diode, sets the floor of S1 |
| Mn2 | nfet_01v8_lvt | 0.61 | L, in segments | N3, VPWR, N2 | resistor that sets the delay |
| Mn1 | nfet_01v8 | 1.00 | 0.15 | N2, A, VGND | switch, starts the discharge of S1 |
| Mr0 to MrN | pfet_01v8 | 0.42 | 0.15 | joint, A, VPWR | reset each end and joint of Mn2 while A is low |
| Mp3 | pfet_01v8 | 2.00 | 0.15 | P23, S1, VPWR | charges S2 as S1 falls |
| Mp2 | pfet_01v8 | 2.00 | 0.15 | S2, S2, P23 | diode, holds S2 one threshold below VPWR |
| Mn4 | nfet_01v8 | 0.42 | 0.15 | S2, S1, VGND | discharges S2 when S1 rises |
| Mp4 | pfet_01v8 | 1.00 | 0.15 | P45, P45, VPWR | diode, lets Mp5 turn fully off on the reduced-swing S2 |
| Mp5 | pfet_01v8 | 1.00 | 0.15 | S3, S2, P45 | holds S3 high while S2 is low |
| Mn5 | nfet_01v8_lvt | 1.50 | 0.15 | S3, S2, N56 | pulls S3 down when S2 rises |
| Mn6 | nfet_01v8 | 1.50 | 0.15 | N56, A, VGND | cut-off device, opens S3's pull-down as soon as A falls |
| Mp6 | pfet_01v8 | 1.50 | 0.15 | S3, A, VPWR | fast reset of S3 when A falls |
| Mpo | pfet_01v8 | 1.00 | 0.15 | Y, S3, VPWR | output pull-up |
| Mno | nfet_01v8 | 1.00 | 0.15 | Y, S3, VGND | output pull-down |

The subcircuit is `at12t_dlyr` with the ports A, Y, VPWR, VGND, VPB and VNB. The template is `schematics/dlyr.tcl`, and `at12t::dlyr::netlist L` returns the subcircuit of the cell with Mn2 at length L (um). In netlists, a device is an instance `X` followed by its name in capitals (XMN6, XMN2_3, XMR0), so a probe or a fault patch can name the same device in every view.

### Segments of Mn2

L is rounded to the 0.005 um grid. From 0.6 um up to the longest length, 10 um, Mn2 is four equal segments (to within one grid step), so the delay has no step from a change of segment count anywhere in the range that the calibration table will cover. A shorter cell draws as many 0.15 um segments as fit (one at 0.15 um). A length below 0.15 um, above 10 um or not a number is refused.

| L (um) | Segments | Segment length (um) | Resets |
|---|---|---|---|
| 0.15 | 1 | 0.15 | 2 |
| 0.30 to 0.45 | 2 to 3 | 0.15 | 3 to 4 |
| 0.60 to 10.0 | 4 | 0.15 to 2.5 | 5 |

The layout draws the four segments as two rows of two in the p-well half of the row. Two rows of W = 0.61 um with the 0.27 um diffusion spacing between them take 1.49 um, and the room for low-threshold diffusion runs from 0.37 um (0.19 um of implant clearance from VGND and 0.18 um of implant around the diffusion) to 1.87 um (0.34 um below the template's n-well edge), so the gates of both rows share their poly across the gap.

The count starts at 0.6 um so that the shortest four-segment cell stays well below the 0.9 ns end of the calibrated span after extraction. The earlier sizing of commit d0f8d0d, with six segments from 0.9 um and Mn5 a regular nfet_01v8, gave its six-segment cells a floor of 0.789 ns on the schematic (at 0.9 um, tt, 25 C, from `tclsh benches/dlyr_sizing.tcl --study --lengths "0.15 0.9 1.5 2.5 3.5 4.5 5.5 7 8.5"` on that commit). The design review (*Design review*, row 26) added 2 fF on S1 and on every joint of that sizing in its own ngspice runs. The floor then rose to 1.059 ns, the step from five to six segments (0.988 to 1.059 ns) held the 1 ns target of dlyr_s, and four 0.15 um segments gave 0.808 ns. These three figures are estimates from those runs, which are not committed and which no target here reproduces, because the sizing bench has no option for the added 2 fF. Segments of up to 2.5 um are longer than the 2 um of the planning study's long-device runs. The planning study is not part of the repository, and no target here reproduces its figures. The sizing bench reports the peak voltage on the joints (see Sweep).

## Operation

### Rising edge

While A is low, Mp1 holds S1 at VPWR and the resets hold every node of Mn2 at VPWR. Mn4 holds S2 at VGND, Mp6 holds S3 at VPWR, and Y is low.

When A rises, Mp1, Mp6 and the resets turn off and Mn1 and Mn6 turn on. S1 discharges through Mn3 and the string of Mn2 segments. Its slope is set by Mn2's current and by the charge on the string, and it slows as S1 nears its floor, one Mn3 threshold above the stack. As S1 falls, Mp3 charges S2 through the diode Mp2 while Mn4 lets go. S2 rises to about one p threshold below VPWR. Once S2 passes an n threshold, Mn5 and Mn6 pull S3 down, Mp5 turns off because its source P45 sits one threshold below VPWR, and the output inverter drives Y high.

### Falling edge

When A falls, Mp6 pulls S3 to VPWR at once and Mn6 opens S3's pull-down, so Y falls through Mno in about one gate delay whatever state the slow nodes are in. Mp1 then restores S1, Mn4 discharges S2, and the resets recharge Mn2's string, which readies the cell for the next rise.

### Hold states

With A high, S1 rests near the Mn3 floor and S2 one threshold below VPWR, so Mn4 and Mp5 conduct a little. This static current is part of the power figure. With A low every node sits at a rail.

## Sizing results

`make sizing` runs `benches/dlyr_sizing.tcl`. It simulates the template with junction areas on every device (0.29 um of diffusion beside each gate) and 0.5 fF of wiring on every internal node as a stand-in for extraction, a 10 fF load and a 0.1 ns input ramp. A rises first from the operating point (the settled start) and then after low phases of 20 ns, 1 ns and 0.3 ns, each after 16 ns high. The delays are read at half the supply. One ngspice runs each corner with one thread, and two run at once.

The conditions are tt at 25 and 125 C, ss at 1.6 V and 100 C, ff at 1.95 V and -40 C, and ss at 1.6 V and -40 C. The last is not among the specification's corners. It is run because the reduced-swing line has its least headroom there.

The figures below come from `make sizing` on commit f6d2e2d, with Mn2 0.61 um wide (131 s on two cores), unless a paragraph names another run. The chains run at least a fifth longer than their slowest 42 stages at each corner (4, 6 and 3 ns at tt, ss and ff), and their last stage must have settled by then.

### Sweep

Rising delay after 20 ns low (ns), the worst falling over rising delay, and the signed change of the rising delay against that after 20 ns low. The changes are the worst over tt, ss at 100 C and ff, with ss at -40 C in parentheses.

| L (um) | Segments | tt 25 C | tt 125 C | ss 100 C | ss -40 C | ff -40 C | Worst fall / rise | Settled start | After 1 ns low | After 0.3 ns low |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.15 | 1 | 0.418 | 0.348 | 0.716 | 3.632 | 0.277 | 0.298 | +0.66% (+1.70%) | -1.06% (-1.03%) | -1.75% (-1.61%) |
| 0.6 | 4 | 0.582 | 0.525 | 1.022 | 3.928 | 0.373 | 0.220 | +0.51% (+1.59%) | -0.76% (-0.92%) | -1.14% (-1.34%) |
| 1 | 4 | 0.684 | 0.643 | 1.190 | 4.087 | 0.433 | 0.189 | +0.43% (+1.53%) | -0.67% (-0.87%) | -0.98% (-1.24%) |
| 1.5 | 4 | 0.809 | 0.793 | 1.406 | 4.279 | 0.506 | 0.162 | +0.35% (+1.47%) | -0.57% (-0.82%) | -0.80% (-1.15%) |
| 2.5 | 4 | 1.101 | 1.143 | 1.903 | 4.747 | 0.680 | 0.121 | +0.25% (+1.35%) | -0.39% (-0.71%) | -0.55% (-0.96%) |
| 3.5 | 4 | 1.439 | 1.548 | 2.469 | 5.294 | 0.884 | 0.093 | +0.17% (+1.23%) | -0.28% (-0.61%) | -0.39% (-0.80%) |
| 4.5 | 4 | 1.816 | 1.993 | 3.094 | 5.908 | 1.114 | 0.074 | +0.12% (+1.13%) | -0.19% (-0.53%) | -0.30% (-0.69%) |
| 5.5 | 4 | 2.236 | 2.481 | 3.788 | 6.593 | 1.371 | 0.060 | +0.09% (+1.04%) | -0.15% (-0.47%) | -0.25% (-0.62%) |
| 7 | 4 | 2.946 | 3.299 | 4.952 | 7.746 | 1.807 | 0.045 | +0.08% (+0.93%) | -0.11% (-0.37%) | -0.26% (-0.81%) |
| 8.5 | 4 | 3.748 | 4.234 | 6.276 | 9.035 | 2.294 | 0.036 | +0.07% (+0.84%) | -0.09% (-0.31%) | -0.54% (-2.51%) |
| 10 | 4 | 4.663 | 5.326 | 7.792 | 10.461 | 2.837 | 0.029 | +0.06% (+0.77%) | -0.08% (-0.26%) | -2.78% (-5.20%) |

The worst fall over rise is 0.298, at L = 0.15 um and tt, 125 C. The falling delay is 0.101 to 0.104 ns at tt, 0.134 to 0.137 ns at ss and 0.082 ns at ff. An earlier version of this page gave 0.081 to 0.082 ns at ff, which neither this run nor `make sizing` on commit df0b6fb reproduces. Y settled within 0.1 mV of each rail at every point. Interpolated between 8.5 and 10 um, a 4.2 ns delay at tt needs about 9.2 um on the schematic, four segments of 2.3 um. Note that long segments cost recovery after a very short low phase: at 10 um a 0.3 ns low phase shortens the next delay by 2.78% at ss, 100 C and by 5.20% at ss, -40 C.

Against the first sizing, with Mn2 0.65 um wide (`make sizing` on commit 2c087e9), the narrower Mn2 is 0.5 to 1.9% slower at one length at tt, 25 C (0.1 to 2.2% over every condition), the floor at 0.15 um moves from 0.416 to 0.418 ns, and the ff/tt ratio of the matched cells from 0.616 and 0.617 to 0.614 and 0.613.

The report also gives the highest voltage on any node of Mn2's string. The joints overshoot VPWR, and the overshoot grows with the segment length. The report gives the peak but not its time. That the peak comes at the rising edge of A was seen in a scratch run outside the repository, which no target here reproduces.

| L (um) | Segment length (um) | Highest joint voltage, tt 25 C (V) | Highest over every condition (V) |
|---|---|---|---|
| 0.15 | 0.15 | 1.89 | 2.04 (ff) |
| 1.5 | 0.375 | 1.95 | 2.12 (ff) |
| 3.5 | 0.875 | 2.18 | 2.35 (ff) |
| 5.5 | 1.375 | 2.51 | 2.57 (ff) |
| 8.5 | 2.125 | 2.74 | 2.89 (ff) |
| 10 | 2.5 | 2.78 | 2.98 (ff) |

These come from the same run of `make sizing` on commit f6d2e2d. The planning study traced overshoots of this size to the quasi-static channel charge of the PDK's models (2.33 V on one 2 um device), so the delays of cells with long segments carry that uncertainty. No limit is set on this figure.

### Chains

The datapath reference is a chain of at12t_nand4_1 schematics switching through D, the slowest input, with A, B and C high, each stage loaded by the next and the last by one more nand4_1. The 22-stage delay is read at the 22nd stage of the 42-stage chain, which sees the same load. The chain uses the committed schematic, so its p devices are at the library's length of 0.17 um. With its p devices at 0.15 um, as in the planning study, the chain was 9% faster: `make sizing` on commit df0b6fb, before the p devices were lengthened in commit 89ad04a, gives 1.459 ns for 22 stages at tt, 25 C, against 1.602 ns now.

| Condition | 22 stages (ns) | 42 stages (ns) |
|---|---|---|
| tt, -40 C | 1.510 | 2.880 |
| tt, 0 C | 1.568 | 2.992 |
| tt, 25 C | 1.602 | 3.056 |
| tt, 50 C | 1.633 | 3.117 |
| tt, 75 C | 1.662 | 3.173 |
| tt, 100 C | 1.689 | 3.224 |
| tt, 125 C | 1.712 | 3.269 |
| ss, 1.6 V, 100 C | 2.529 | 4.832 |
| ss, 1.6 V, -40 C | 2.376 | 4.539 |
| ff, 1.95 V, -40 C | 1.101 | 2.099 |

### Tracking

The bench interpolates the length that matches each chain at tt and 25 C, within the four-segment range, and simulates that cell at every condition. Tracking error is (cell - chain) / chain.

| Condition | 22 stages, L = 3.945 um | 42 stages, L = 7.220 um |
|---|---|---|
| tt, -40 C | +8.1% | +1.5% |
| tt, 0 C | +1.5% | -0.4% |
| tt, 25 C | +0.0% | +0.0% |
| tt, 50 C | -0.3% | +1.0% |
| tt, 75 C | -0.0% | +2.2% |
| tt, 100 C | +0.7% | +3.5% |
| tt, 125 C | +1.8% | +4.8% |
| ss, 1.6 V, 100 C | +8.3% | +6.2% |
| ss, 1.6 V, -40 C | +133.9% | +74.6% |
| ff, 1.95 V, -40 C | -10.7% | -10.6% |

| Ratio against tt, 25 C | Cell, 22 stages | Chain, 22 stages | Cell, 42 stages | Chain, 42 stages |
|---|---|---|---|---|
| ss, 100 C | 1.711 | 1.579 | 1.679 | 1.581 |
| ss, -40 C | 3.471 | 1.484 | 2.593 | 1.485 |
| ff, -40 C | 0.614 | 0.687 | 0.613 | 0.687 |

The slower p devices lengthen the matched cells from 3.555 and 6.680 um (`make sizing` on commit df0b6fb) to 3.945 and 7.220 um. They slow the chain less at ff than at tt, so the chain's ff/tt ratio falls from 0.735 to 0.687 and the cell's ff error shrinks from -16.4% to -10.7%, still past the limit.

### Width of Mn2

Mn2's width moves the ff/tt ratio, as the planning study found. Each row below is `tclsh benches/dlyr_sizing.tcl --study` with Mn2 at the width given, on the sizing of commit d0f8d0d (Mn5 nfet_01v8 and six segments from 0.9 um). The 0.65 um row, that commit's own width, is `tclsh benches/dlyr_sizing.tcl --study --lengths "0.15 0.9 1.5 2.5 3.5 4.5 5.5 7 8.5"`. The other rows were not committed as commands, and their length lists are given only by the rule below the table. That sizing gave an ff/tt ratio of 0.620, against 0.614 for the present one, so the trend holds. Area is Mn2's gate area for the 42-stage match, W x L.

| Mn2 W (um) | Segments | L for 42 stages (um) | Mn2 gate area (um2) | ff / tt, 22 and 42 stages | ss / tt, 22 and 42 stages | Error at tt, -40 C, 22 stages | After 0.3 ns low, 42-stage cell | Two rows fit |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 6 | 5.285 | 2.2 | 0.605, 0.601 | 1.779, 1.734 | +15.9% | -0.2% | yes |
| 0.65 | 6 | 6.030 | 3.9 | 0.620, 0.617 | 1.710, 1.678 | +15.5% | -0.2% | yes |
| 1.0 | 7 | 6.300 | 6.3 | 0.630, 0.626 | 1.685, 1.654 | +15.5% | -0.4% | no |
| 2.0 | 6 | 6.920 | 13.8 | 0.639, 0.644 | 1.651, 1.613 | +15.3% | -23.2% | no |
| 3.0 | 6 | 6.890 | 20.7 | 0.643, 0.648 | 1.645, 1.606 | +15.8% | -37.4% | no |

The chains' ratios in that run, with the nand4_1 p devices at 0.15 um, were 0.735 and 0.734 at ff and 1.576 and 1.578 at ss. The sweeps were `--lengths` 0.15 um and the main run's lengths from 0.9 to 8.5 um scaled by W / 0.65 for 0.42 and 1.0 um (`--segments 6` and `7`), and unscaled with `--segments 6` for 2.0 and 3.0 um, so that the slowest cell still settles within the 16 ns high phase at ss.

Widening Mn2 raises the ff/tt ratio from 0.60 at 0.42 um to 0.65 at 3 um, and no width reaches the chain's 0.735. It helps the ss ratio more. The cost grows fast. The matched length grows a little with W, so the gate area of Mn2 grows faster than W, and from 2 um up the minimum-width resets can no longer recharge the string in a short low phase, so a 0.3 ns low phase shortens the next delay by up to 37%. Past 0.615 um two rows of segments no longer fit under the template's n-well edge (see Departures from the template). Mn2 is therefore 0.61 um wide, the widest on the grid that fits. The first layout used 0.65 um with the n-well edge raised over the string, and 0.61 um costs 0.002 to 0.004 in the ff/tt ratio.

### Limits

| Figure | Limit | Result | Met |
|---|---|---|---|
| Rising delay at L = 0.15 um, tt | at most 0.7 ns | 0.418 ns | yes |
| Rising delay at 10 um, tt | at least 4.2 ns | 4.663 ns | yes |
| Falling over rising delay, every condition and length | under 0.333 | 0.298 | yes |
| Output below VPWR when high | at most 50 mV | 0.0 mV | yes |
| Output above VGND when low | at most 50 mV | 0.1 mV | yes |
| Change after 1 ns low | -5% to +5% | -1.06% | yes |
| Change of a settled start | -1% to +1% | +1.70% (ss, -40 C) | no |
| Tracking, 25 to 125 C, 22 stages | -10% to +10% | +1.8% | yes |
| Tracking, 25 to 125 C, 42 stages | -10% to +10% | +4.8% | yes |
| Tracking, -40 and 0 C, 22 stages | -10% to +10% | +8.1% | yes |
| Tracking, -40 and 0 C, 42 stages | -10% to +10% | +1.5% | yes |
| Corner ratios against the chain's, 22 stages | -10% to +10% | +133.9% (ss, -40 C) | no |
| Corner ratios against the chain's, 42 stages | -10% to +10% | +74.6% (ss, -40 C) | no |

The corner ratio limit is the project's own, the tracking figure applied to the ratios. The bench fails when a figure misses without a `library:sizing:` row in `signoff/pending`, or when a met figure still has one. The three misses are listed there with their values.

- At ss, 1.6 V and -40 C the reduced-swing line runs out of headroom. S2 rises through Mp3 and the diode Mp2 to about one p threshold below VPWR, and at 1.6 V and -40 C that is barely above Mn5's threshold. The fixed part of the delay alone rises to 3.6 ns, and the 22-stage cell is 3.47 times as slow as at tt against the chain's 1.48. With Mn5 a regular nfet_01v8 the fixed part there is 4.934 ns after 20 ns low and 4.995 ns from the settled start (`tclsh benches/dlyr_sizing.tcl --study --override 'Mn5 {model nfet_01v8}'` on commit f6d2e2d), so the lvt Mn5 takes off about 1.3 ns. No sizing tried that keeps the diodes Mp2 and Mp4 removes the problem. The same condition puts the settled start 1.7% above the delay after 20 ns low.
- At ff and -40 C the cell is 10.7% fast against the chain. Mn2 is a long, mobility-limited device, and both its current and the threshold-set tail gain more from the fast corner's lower thresholds, higher supply and cold than short logic gates do. A wider Mn2 helps only in part (see the width study above). At ss and 100 C the cell is within 8.3% of the chain.
- A regular Mn3 in place of the lvt device (`tclsh benches/dlyr_sizing.tcl --study --override 'Mn3 {model nfet_01v8}'` on commit f6d2e2d) matches the chains at 3.470 and 6.560 um. The 22-stage error at tt, -40 C rises from +8.1% to +12.5%, past its limit, and that at ss, 100 C falls from +8.3% to +6.8%. The cell's ff/tt ratio rises from 0.614 to 0.626, which brings the 22-stage ff error to -8.9%, inside its limit, but at ss, 1.6 V, -40 C the cell becomes 4.16 times as slow as at tt, and the settled start moves to +1.92%.
- Scratch runs outside the repository tried other fixed sizes (Mn1, Mn3, Mn4, Mp2 and Mp3 widths, Mn4's length, Mn3 and Mn2 as regular or lvt devices). They are not committed, and no target here reproduces them. They put the gain of an lvt Mn3 at about 8 points at -40 C for a cost of about 3 points at ss, and found no size that moved the ff ratio past 0.62. On the present sizing the run above gives 4.4 and 1.5 points, and a regular Mn3 does move the ff ratio past 0.62, so those estimates do not carry over.

## Layout

`at12t::dlyr L ?name?` (cells/dlyr.tcl) draws a delay cell with Mn2 at length L and keeps its schematic, which it writes from the template with the same segment lengths. L is checked as typed, then rounded to the 0.005 um grid. A length that is empty, not a finite decimal number, below 0.15 um or past 10 um, the longest that fits in two rows, is refused before anything is drawn, and so is a name that is not a cell name, that of a library cell, that of a file in the library's folders (such as at12t_site) or one already drawn in the same Magic session. The default name carries the length (`at12t_dlyr_4p520`). `make cells` draws the library's delay cells into build/, with their schematics in build/schematics/, and `make views` copies the LEF and the schematic to lef/ and schematics/. `make dlyr L=3.2` draws a cell of your own length into a folder of its own, as the README describes under Delay cells of your own length.

at12t_dlyr_m is the generator's cell at L = 4.52 um, the drawn length whose extracted rising delay at tt, with wire resistance, lies nearest 2.0 ns. It was picked from the sweep below, run on commit df0b6fb with `make dlyr L=...` for each length and `signoff sim build/dlyr/NAME/NAME.toml dlyr_user --corner tt_025C_1v80` on each cell. The calibration table will replace this pick.

| L (um) | Rising delay at tt (ns) | Against 2.0 ns |
|---|---|---|
| 4.40 | 1.952 | -2.4% |
| 4.50 | 1.993 | -0.4% |
| 4.51 | 1.997 | -0.2% |
| 4.515 | 1.999 | -0.05% |
| 4.52 | 2.001 | +0.05% |
| 4.53 | 2.005 | +0.3% |
| 4.60 | 2.034 | +1.7% |

The slope is about 0.41 ns per um at tt, so one 0.005 um grid step moves the delay by about 2 ps.

![at12t_dlyr_m](images/at12t_dlyr_m.png)

The picture is written by `klayout -zz -r doc/cell_picture.py -rd gds=build/gds/at12t_dlyr_m.gds -rd png=doc/images/at12t_dlyr_m.png -rd scale=70`.

| Cell | L (um) | Segments (um) | Width | Area |
|---|---|---|---|---|
| at12t_dlyr_m | 4.52 | 1.130, 1.130, 1.130, 1.130 | 28 sites, 12.88 um | 52.55 um2 |

The segments are those of `at12t::dlyr::segments 4.52`. The width and area follow from the cell's SIZE of 12.880 by 4.080 um, which `make cells` on commit f6d2e2d writes in build/lef/at12t_dlyr_m.lef, the same as the committed LEF.

### Floorplan

From left to right the cell holds Mn2's string with its resets, then the fixed devices.

| Place | Devices | Notes |
|---|---|---|
| String | Mn2 in two rows, a reset above each joint | width grows with L |
| Column X | Mn1 and Mp1 on one A gate | pin A at the contact left of it |
| x1 | Mn3 (diode) and Mp3, two fingers each on shared S1 gates | |
| x2, x3 | Mn4 with its own S1 contact, Mp2 (diode) as two fingers | |
| x7 | Mn5 and Mp5 on one S2 gate, the diode Mp4 beside Mp5 | |
| x8 | output inverter | pin Y |
| x5, x6 | Mn6 with a gate contact of its own, Mp6 as two fingers of 0.75 um | A along the top in met1 |

Inside the cell, met1 carries N3 and N56 at 0.695 um, P23 and S3 at 2.975 um, A at 3.535 um, the tie from Mn2's gate strap to VPWR, and row A's joints up to their resets. The LEF lists this met1 as obstruction, so a router reaches the cell only through its li1 pins and crosses it on met2 and above.

### Mn2 and its resets

Row A, the lower row, holds the first half of the segments and ends at N3. Row B holds the rest from the bridge joint at the left end and ends at N2. The poly of each pair of segments is joined across the 0.27 um gap between the rows, and a strap above row B ties every gate to a contact on VPWR. The reset of each joint sits straight above the joint's contact: row B's joints reach the lower row of resets in li1, and row A's the upper row in met1. The resets' gates join a poly strap on A that runs into Mn1's gate.

The contacts of the string are at least 0.94 um apart, so that a reset fits above each one. A segment shorter than 0.66 um gets the difference as diffusion between its contacts and its gate, which adds junction capacitance on its joints. The gencell generator centres a device on its own origin and can only draw a length of an even number of grid steps, so a segment of an odd number (1.255 um) is drawn one step long and its left edge is erased back to diffusion after the cell is flattened. `tests/dlyr.test` extracts drawn cells and checks that the segments add up to L exactly.

### Departures from the template

The delay cell keeps the template's n-well and implant edges at every length, so it abuts any other cell of the library without a proof of its own. Two things differ from the logic cells inside the cell.

Magic's rules keep a contact 0.055 um from a low-threshold gate even inside a standard cell, so Mn2, Mn3 and Mn5 and the devices sharing their gates (Mp3, Mp5, Mp4) have a 0.43 um contact pitch.

Every low-threshold device starts its diffusion 0.37 um above VGND, so its implant stays 0.19 um inside the cell and a flipped neighbour's lies 0.38 um away. Mn2's two rows then sit at 0.37 to 0.98 um and 1.25 to 1.86 um, and row B ends 0.35 um below the n-well edge at 2.21 um, where diff/tap.9 asks for 0.34 um. This is why Mn2 is 0.61 um wide: two rows fit under the edge for any width up to 0.615 um. The string's first contact starts 0.37 um from the left edge, so the implant around its first gate keeps 0.19 um or more from the side as well. `tests/dlyr_well.test` reads the written GDS of cells at 0.15, 0.6, 4.52 and 10 um and checks that the n-well edge lies at 2.21 um across the whole width and that the low-threshold implant stays 0.19 um inside the left and bottom edges.

The first layout of the delay cell had Mn2 0.65 um wide, with the n-well edge raised to 2.28 um over the string. The table compares the two layouts at the same lengths, extracted with and without wire resistance, at tt (`signoff sim` with the dlyr bench, the first layout drawn on commit e39e41b, the second on df0b6fb).

| L (um) | Width (both) | Mn2 0.65 um, C only | Mn2 0.65 um, RC | Mn2 0.61 um, C only | Mn2 0.61 um, RC |
|---|---|---|---|---|---|
| 0.15 | 24 sites | 0.452 ns | 0.509 ns | 0.455 ns | 0.518 ns |
| 4.52 | 28 sites | 1.854 ns | 1.971 ns | 1.887 ns | 2.001 ns |
| 10 | 34 sites | 4.723 ns | 4.920 ns | 4.793 ns | 4.973 ns |

The narrower Mn2 costs 0.6 to 1.8% of delay at one length and no area, because the fixed devices set the cell's width. At 4.52 um with wire resistance the ff/tt ratio is 0.635 against 0.637 for the first layout, and ss/tt 1.663 against 1.657. The shortest cell rises in 0.518 ns against the 0.8 ns limit of the fixed part, and the longest reaches 4.973 ns against the 4.2 ns that the calibration table must span.

### Results after extraction

signoff extracts the layout with Magic, with the resistance of li1, poly and met1 as well as the wiring capacitance (`parasitics = "rc"` in signoff/at12t.toml), and runs the dlyr bench (benches/dlyr.spice) on it at the specification's three corners: A is held low for 20 ns before each measured rise, Y drives 10 fF, and the levels are read at fixed times just before A moves. The figures below come from `signoff run signoff/at12t.toml` on commit df0b6fb. The C-only column is `signoff sim` with the dlyr bench on a copy of that configuration without the parasitics line, which is signoff's default extraction.

| Corner | Rise, RC (ns) | Rise, C only (ns) | Fall, RC (ns) | Fall, C only (ns) | Fall / rise, RC | Low (mV) | High (mV) | After 1 ns low, RC | After 1 ns low, C only |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 2.001 | 1.887 | 0.120 | 0.109 | 0.060 | 0.0003 | 0.0001 | -0.09% | -0.09% |
| ss, 1.6 V, 100 C | 3.327 | 3.208 | 0.162 | 0.150 | 0.049 | 0.0028 | 0.0001 | -0.14% | -0.14% |
| ff, 1.95 V, -40 C | 1.271 | 1.166 | 0.095 | 0.086 | 0.075 | 0.0000 | 0.0001 | -0.06% | -0.06% |

Wire resistance slows the rise by 3.7% at ss, 6.0% at tt and 9.0% at ff, enough to move a pick out of its 1% window, so every extracted figure of the library includes it. Every dlyr_m row is met at all three corners: the rise lies 0.05% from 2.0 ns at tt, fall over rise is at most 0.075, both levels are within 0.003 mV of their rails, and the change after a 1 ns low phase is at most -0.14%. Magic finds 18.9 fF of wiring capacitance in the cell (the at12t_dlyr_m.wiring_fF figure of `signoff run signoff/at12t.toml --only pex` after `make cells`, on commit f6d2e2d).

The least low time of the delay cell is the narrowest low pulse on A, from 50% to 50%, after which the next rise of dlyr_m comes within 5% of its delay after 20 ns low. `make lib` measures it on the extracted cell at a load of 9.49 fF and three input slews (`build/lib/at12t_least_low.txt`, run on commit 5c64f2c). Where the cell follows every pulse that fits the input's ramp, the table gives the narrowest such pulse.

| Corner | Slew 0.01 ns | Slew 0.1225 ns | Slew 0.2823 ns |
|---|---|---|---|
| tt, 1.8 V, 25 C | 0.159 ns | 0.240 ns | 0.500 ns, every pulse followed |
| ss, 1.6 V, 100 C | 0.219 ns | 0.301 ns | 0.500 ns, every pulse followed |
| ff, 1.95 V, -40 C | 0.125 ns | 0.210 ns, every pulse followed | 0.500 ns, every pulse followed |

A slower input edge needs a wider pulse, because the cell sees A low only while it is below its switching point. A shorter pulse gives the joints of Mn2 too little time to reset, and the shortest ones do not take Y below half swing at all. The specification judges the low time at 1 ns instead: after a 1 ns low phase the next rise comes at most 0.14% early at the specification's corners (the recovery rows, which allow 5%), and after 0.3 ns low the sizing study finds at most -0.30% at 4.5 um and -2.78% at 10 um, and -0.69% and -5.20% at ss, 1.6 V, -40 C (see Sweep). A pipeline whose request line stays low for 1 ns or more between tokens gets the calibrated delay. The Liberty files carry no `min_pulse_width_low` on A, because the arcs check of `signoff` does not simulate a pulse width on a combinational cell.

### Leakage

The delay cell keeps its own devices at the lengths of its sizing: its p devices, the resets among them, are pfet_01v8 at 0.15 um, not at the logic cells' 0.17 um, and Mn2, Mn3 and Mn5 are low-threshold devices. It therefore leaks far more than the kit's delay gates. The table gives the leakage power (VDD times the current drawn from VPWR at the operating point) of at12t_dlyr_m and of three sky130_fd_sc_hd__dlygate4sd3_1 in series, the kit's nearest delay of about 2 ns, on the comparison page's bench. It comes from `tclsh benches/dlyr_leakage.tcl` on commit 89ad04a, which reads the leakage from netlists extracted without wire resistance and the rise from those with it.

| Corner | Cell | A low (pW) | A high (pW) | Rise (ns) |
|---|---|---|---|---|
| tt, 1.8 V, 25 C | at12t_dlyr_m | 931 | 1098 | 2.002 |
| tt, 1.8 V, 25 C | 3 x dlygate4sd3_1 | 12.1 | 16.6 | 1.822 |
| ss, 1.6 V, 100 C | at12t_dlyr_m | 6060 | 7394 | 3.326 |
| ss, 1.6 V, 100 C | 3 x dlygate4sd3_1 | not simulated | not simulated | |

At tt the delay cell leaks 77 times as much as the kit's chain with A low and 66 times with A high. The kit's gate cannot be simulated at ss, 1.6 V, 100 C, because ngspice stops on a BSIM4 parameter check of its pfet_01v8_hvt (Dsub and Pclm negative in the model bin phighvt_model.46). The second sizing round weighs this figure against the delay.

The comparison page (*Comparison with the kit's cells*, section Delay cell at tt) sets the same pair side by side at tt on every run of `make compare`, with their area, delays and internal energy per edge as well as their leakage. `benches/dlyr_leakage.tcl` now runs the cycle of that section, in which A is held low for 20 ns before the measured rise. In `tclsh benches/dlyr_leakage.tcl` on commit f6d2e2d, after `make cells`, the leakage is unchanged, and the rise of dlyr_m reads 1.999 ns at tt and 3.322 ns at ss against the 2.002 and 3.326 ns above, which were measured from the settled start.

## What remains

The next steps move these figures and are not run yet.

- The extracted rising delay at 0.15 um must stay at most 0.8 ns. It is 0.518 ns with wire resistance (see Departures from the template), from a `make dlyr` run that CI does not repeat. The calibration sweep will measure it in CI.
- The drawn Mn2 string and its resets add capacitance on every joint, more for segments under 0.66 um, whose contacts are spread to 0.94 um. The segment rule and the reset sizes are checked again on the extracted netlists of the calibration sweep.
- The calibration table maps L to the extracted delay at tt and 25 and 125 C, and the cells dlyr_s, dlyr_m and dlyr_l are picked from it.
- The ff margin of a bundled stage has to carry the -10.7% found here. The locked stage_margin_fast row is a stretch row for that reason. A stage run at ss and -40 C would need far more margin, and no bench runs it.
