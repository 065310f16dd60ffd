Design review
=============

The rows below come from the design review of the at12t architecture, held
before design work started, from a second set of cases raised later against
the architecture and the specification, from a review of the bundled stage
(rows 16 to 20) and from a review of the change to the delay cell (rows 21
to 24). Row 25 is a case found in use. Rows 26 and 27 come from a review
of the delay cell's schematic sizing, run in ngspice on the schematic, and
row 28 from the sizing bench. Rows 29 and 30 were found while the delay
generator was built, and a review of its layout worked lengths from 0.15 to
10 um, abutment with a fill cell and the tap beside the raised n-well, and
two routed OpenROAD blocks of delay cells, and found no fault in the
layout. Its two other findings, five pending rows of dlyr_m that no longer
failed and a Tcl test that cannot pass, came from a copy taken before the
rows were removed and the test was listed in tests/misses. Rows 31 to 35
come from a review of the delay cell repair, the calibration and the core
cells, and rows 36 to 40 from a review of the delay cell's second sizing
round, both held before those issues were filed. Rows 41 to 44 come from a
review of the longer p devices, worked on the drawn change before it
landed: a helper who had no part in the change built every cell at 0.15 to
0.25 um, ran the drawn checks and every ordered pair of cells in both
orientations through abutment, and compared the netlists with and without
wire resistance. Rows 45 to 49 come from a review of the characteriser on
commit f7c88e0, by a helper who had no part in it: it ran the decks again
at the grid's midpoints, at finer steps, longer windows and other slews,
read the Liberty into OpenSTA and Yosys, and ran the tap bench on an empty
tap. Rows 50 to 59, on a characterisation shortcut and the mismatch study,
belong to the issues on the measurement code and the mismatch study, and
join this table with them. Rows 60 to 62 come from a
review of the stage bench on commit 6964e75, by a helper who had no part
in it: it extracted the routed block with and without the supply mesh's
resistance, solved the supply networks for the resistance from each pin
to every node, cut a rail from its strap in the GDS, and ran the bench at
tt and ss with each netlist and with the SDC's input ramp. Each row gives a case that
breaks the architecture as it stood, how severe it is, what was changed, and
the test or run that covers it. Where that test does not exist yet, the row
names the issue that builds it, and signoff/pending holds a
``library:review:N`` row until it does. Rows 1 to 24 and 31 to 40 hold every
case of the architecture's own design review, which has none that this table
lacks.

Issues are named by their titles: *Row template* (row template and the central
row cells through signoff in CI), *Template repair* (implants past the rails,
the kit's widths and a sized buf_2 input stage), *Delay cell circuit* (sizing
across corners, temperature and low time), *Delay generator* (``dlyr L`` and
at12t_dlyr_m through signoff), *Delay cell repair* (the template's n-well
edge, extraction with wire resistance, and a generator that refuses what it
cannot draw), *Characterisation* (Liberty and Verilog for the central
cells), *Routed block* (the central cells and fill in an OpenROAD block),
*Stage bench* (margin of the routed stage and the dont_touch fault),
*Second sizing round* (input load, leakage, joint overshoot, and tracking
against extracted chains), *Calibration* (the calibration table and the
delay cells at12t_dlyr_s and at12t_dlyr_l), *Core cells* (inv_4, buf_8
and tiehilo, and the routed stage grown to use every core cell) and
*Leakage* (the logic cells' p devices at a longer channel).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The first candidate sizing took 1.1 ns at L = 0.15 um before
       extraction, against a dlyr_s window of 0.95 to 1.05 ns. The gencell
       generator also clamps a shorter L to 0.15 um without an error.
     - high
     - The fixed devices are sized for at most 0.8 ns after extraction at
       L = 0.15 um (0.7 ns at schematic level). The calibration table must
       span 0.9 to 4.2 ns. ``dlyr`` refuses a length below 0.15 um or one
       that is not a number, and the table lookup refuses a target outside
       the table.
     - ``make sizing`` on commit df0b6fb: 0.418 ns at L = 0.15 um at tt at
       schematic level, against 0.7 ns, and 4.663 ns at the longest length
       (10 um). tests/dlyr.test refuses 0.145 and 0.1499 um, 1e-3, an
       empty length, "abc", Inf, NaN, 1e400, 10.001 and 10.005 um, each
       with the value as typed, and draws 0.15 and 10 um. Drawn and
       extracted with wire resistance, the 0.15 um cell rises in 0.518 ns
       and the 10 um cell in 4.973 ns at tt (``make dlyr`` and
       ``signoff sim``, doc/dlyr.md). Not built yet: the table span test
       and the dlyr_s_delay row come with *Calibration*.
   * - 2
     - ``remove_buffers`` deletes buf_2 and buf_8 from a hand-written netlist
       in this machine's OpenROAD (RSZ-0026), and ``repair_timing`` resizes
       and removes buffers, so the routed block would lose row cells.
     - high
     - Every instance of the stage is set dont_touch, the delay instances
       on a line of their own. signoff's routed check fails when the block
       lacks a row cell, so the project keeps no master check of its own
       (see row 15).
     - The routed check in CI, on the block of *Routed block*: block/flow.tcl
       sets every instance dont_touch before ``remove_buffers``, which
       removed none (RSZ-0026, ``make block`` on commit 2730f0f), and the
       block keeps every row cell. The faults no_dont_touch and
       no_dont_touch_routed (*Stage bench*) delete the delay instance's
       own dont_touch line: the resizer removes the delay, and both
       stage_margin and the routed check fail (``signoff run`` on commit
       151f892).
   * - 3
     - With Mn6's gate floating, S3 is never pulled down and Y stays low, so
       the low-level row passes and the rise measure finds no edge, which
       voids the run instead of failing it.
     - high
     - Two fault entries, one for lvs and one for dlyr_m_high. Levels are
       read at fixed times, the delay measures are listed in may_fail, and
       every sign-off run takes rshunt from the [spice] options of
       signoff/at12t.toml (1e12 ohm at first, 1e15 ohm since).
     - The fault entries mn6_gate_cut_lvs and mn6_gate_cut_high in
       signoff/at12t.toml, and the bench test dlyr-bench-gate-cut, which
       prints high_mv near 1800 with the delays failed.
   * - 4
     - A build that writes views over their committed copies lets the
       rebuilt check compare a file with itself, so a stale view passes.
     - high
     - Every view is written into build/ only, and ``make views`` copies
       LEF into lef/.
     - ``[[rebuilt]]`` on lef/\*.lef, and the fault ``stale_lef``, which
       moves a pin in a committed LEF and must be caught by rebuilt, in
       every CI run. Liberty, Verilog and the calibration table get their
       entries with their issues.
   * - 5
     - One data word does not give the least margin: a 22-stage nand4 chain
       takes 1.51 ns through A and 1.92 ns through D at tt.
     - high
     - The stage bench launches, for every data output and both edges, a
       change through every sensitisable input of its cone (row 18) and
       whole-word changes (row 14), and reports the least margin.
     - The stage bench (benches/stage.tcl, *Stage bench*) launches a
       fall and a rise through each of the 22 inputs with every other input
       high, and the whole word down and up, and takes the least margin
       over every output that moves. In ``signoff run`` on commit 151f892
       the least margin came from d[0], the slowest input, at tt and ss,
       and from the whole-word rise at ff.
   * - 6
     - The resistance of Mn2 rose 35% from 25 to 125 C while a nand4 chain
       slowed 4.5% and the threshold-set part of the delay fell 28%. Their
       balance moves with L, so one tuned cell can track and another miss.
     - high
     - The calibration table carries a 125 C column, and each pick is
       checked there before its layout is frozen.
     - ``make sizing`` on commit df0b6fb simulates the cells matched to the
       22- and 42-stage chains from -40 to 125 C. From 25 to 125 C the
       error stays within -0.7% and +4.6%, and at -40 C it is +9.2% and
       +2.2%. Not built yet: the track rows on extracted cells, with the
       matching study. Row 27 covers ss at -40 C.
   * - 7
     - The rising delay depends on how long A was low: 2.56 ns from a cold
       start, 2.50 ns after 20 ns low, 2.34 ns after 1 ns and 2.15 ns after
       0.3 ns in the first candidate at L = 2 um.
     - high
     - A pull-up reset on A restores both ends and every joint of Mn2
       while A is low (row 23). Every bench and the characteriser hold A
       low for 20 ns before a measured rise, and the datasheet gives the
       least low time.
     - ``make sizing`` on commit df0b6fb prints the signed change after
       1 ns and 0.3 ns low for every length and corner. After 1 ns the
       worst was -1.06% (L = 0.15 um, ss). After 0.3 ns it was -2.78% at
       10 um and ss, 100 C (-5.20% at ss, -40 C), because long segments
       recharge slowly. The
       dlyr_m_recovery row is measured on the extracted at12t_dlyr_m at tt,
       ss and ff. Not built yet: the rows of dlyr_s and dlyr_l, which wait
       for their cells (see also row 13).
   * - 8
     - With one ngspice start per point and no budget for the calibration,
       spread and power runs, CI came to 62 to 65 minutes.
     - medium
     - Decks are batched per cell and corner, every stage has a budget and
       prints its elapsed time, and a whole run is timed.
     - The whole CI run timed in the README and the stage times that
       ``.ci/run`` and ``make test`` print. The budget is timed again as
       each stage is added.
   * - 9
     - Three Mn2 segments need about 1.80 um against about 1.56 um of
       p-well height, and with three equal segments the drawn total moves in
       steps of 0.015 um, so the spread shift cannot be exactly 0.020 um.
     - medium
     - Mn2 is drawn as a string of segments (a single long device is not a
       fair model, see the Long devices part of the measured facts) in at
       most two rows. From 0.6 to 10 um it is four segments of 0.15 to 2.5 um,
       two rows of two, with W = 0.61 um. The template puts the n-well
       edge at 2.21 um, and low-threshold diffusion starts 0.37 um above
       VGND (row 29), which leaves 0.37 to 1.87 um, and two rows of 0.61 um
       with 0.27 um between them take 1.49 um. The
       spread study shifts every gate of Mn2 by 0.020 um (row 22) and reads
       the drawn lengths back from the extracted netlist.
     - The segment rule's tests in tests/dlyr_sizing.test (count, grid,
       refused lengths), and tests/dlyr.test, which extracts drawn cells and
       reads back the segment count, the reset count and the drawn lengths.
       The rows sit at 0.37 to 0.98 um and 1.25 to 1.86 um, under the
       template's n-well edge (row 29). Not built yet: the spread study.
   * - 10
     - The bench takes data at 10% of its final rail and OpenSTA at 50%, a
       gap of about 83 ps at tt, so no tolerance could catch a factor of 2
       on a 100 ps margin.
     - medium
     - Data and request path delays are each compared with OpenSTA at 50%,
       within 15%.
     - The stage bench runs OpenSTA on the routed block with the corner's
       Liberty and compares its slowest data path and the request path with
       the same launch at 50%; the rows stage_sta_data and
       stage_sta_request hold both within 15% at tt (+2.05% and -2.42% in
       ``signoff run`` on commit 151f892, doc/block.md, Hand check).
   * - 11
     - The kit's dlygate4sd3_1 gives about 0.59 ns, so no chain of them has
       dlyr_m's 2 ns delay, and two in series give 0.83 ns, below the 0.9 ns
       span of the calibration table.
     - low
     - A delay cell is generated for the measured delay of three
       dlygate4sd3_1 in series (1.21 ns at tt in a planning run, inside the
       table) and the two are compared. The locked rows power_equal_dlyr and
       power_dlygate_chain now name three gates.
     - Not built yet: the power study.
   * - 12
     - The stage margin is measured only after a 20 ns low phase. A stage
       with a 2.00 ns request and data settled at 1.95 ns reports +50 ps,
       but after a 1 ns low phase the recovery row allows the request to
       take 1.90 ns, so in a running pipeline req rises 50 ps early.
     - high
     - The stage bench repeats each launch after the least low time that
       the delay cell's guide permits (1 ns; Liberty carries no
       min_pulse_width_low, see ``library:liberty:dlyr_m_pulse_width``) as
       well as after 20 ns, and reports the least margin of both.
     - The stage bench's second run, with 1 ns low before each launch and
       a lead-in request so that the first launch follows 1 ns low too
       (test stage-schedule-short). In ``signoff run`` on commit 151f892
       the request after 1 ns low came 1.7 ps sooner at tt and 5.0 ps at
       ss, and the data of the same launch settled sooner too, so the
       least margin came from a 20 ns launch at tt and ss and a 1 ns
       launch at ff.
   * - 13
     - The locked recovery rows had max = 5 and no min. A short low phase
       makes the delay shorter (-6.4% in the first candidate), so a row
       bounded on one side passed any shortening, a reset device that does
       nothing included.
     - high
     - The locked rows now bound the signed change on both sides (min -5,
       max 5). The dlyr bench prints the signed change
       (t(1 ns) - t(20 ns)) / t(20 ns) x 100, and its tests include one
       case that is shorter and one that is longer.
     - benches/dlyr.spice prints dlyr_m_recovery_pct as that signed change.
       tests/dlyr_bench.test runs the deck on ideal stand-ins 5% longer and
       5% shorter after 1 ns low, and 5.2% past each bound, and compares
       every printed figure with the hand-calculated one.
   * - 14
     - Single-input launches miss the slower fall when a whole word changes
       at once. ``make nand4-word`` on the extracted at12t_nand4_1 at tt and
       25 C, 0.1 ns ramp, loaded by one nand4_1 input, gave a Y fall of
       74.4 ps through A alone, 97.2 ps through D alone and 108.0 ps with all
       four inputs rising together from all low, on the 5-site cell of
       *Template repair* (74.8, 98.1 and 108.3 ps on the 6-site cell before
       it). The case holds.
     - high
     - The stage bench adds launches in which the whole input word changes
       from all low to all high and back, and takes them into the least
       margin.
     - The stage bench's launches word fall and word rise, after both low
       times. In ``signoff run`` on commit 151f892 the whole-word rise
       set the least margin at ff (96.1 ps against 98.0 ps or more for
       every single-input launch), and settled q[2] 19.6 ps sooner than
       the rise through d[0] alone at tt.
   * - 15
     - With the delay instances' dont_touch removed, the resizer removes the
       delay cells and the flow's last step stopped on the missing masters.
       No GDS was written, the stage bench had nothing to simulate, and a
       build failure is no catch.
     - high
     - The block flow writes its outputs whatever masters remain. The
       project's own master check is dropped, because signoff's routed check
       already fails on a missing row cell, so a lost delay cell shows both
       there and as a changed stage margin.
     - block/flow.tcl (*Routed block*) writes its DEF and ODB whatever
       masters remain and checks none, and stops only on a tool error
       (test block-flow-unknown-master). With the dont_touch fault the
       flow writes the block without the delay (test
       block-fault-no-dont-touch), and the stage margin moves from 278.7
       to -1676.5 ps at tt (``signoff run`` on commit 151f892).
   * - 16
     - With every other instance dont_touch, the resizer kept a delay cell
       between buf_2 and buf_8 even with its path failing a 0.3 ns clock, so
       the dont_touch fault could not move the margin. Between two ports it
       was removed, and Magic then wrote the block with one port fewer.
     - high
     - The request runs from the req_in port through the delay cells to the
       req_out port with no other cell beside them. The blanket dont_touch
       leaves the delays out, the SDC constrains that path below the delay,
       extraction uses ``ext2spice short resistor``, and the stage bench
       connects ports by name and fails on a missing one.
     - *Routed block*: block/stage.v runs req_in, at12t_dlyr_m, req_out
       with no other cell, the blanket dont_touch in block/flow.tcl leaves
       the delay out, and block/stage.sdc gives the request path 1.6 ns
       against its 2.0 ns, so ``repair_timing`` reports it (RSZ-0062).
       *Stage bench*: the bench extracts with ``ext2spice short
       resistor``, connects ports by name and fails on a missing or unknown
       one (tests stage-nodes-missing and stage-nodes-unknown). Test
       block-fault-no-dont-touch applies the fault's patch, runs the flow,
       and finds no at12t_dlyr_m, req_in and req_out both on one net, and
       both ports in the bench's extraction.
   * - 17
     - Each path may lie 15% off in the hand check, so a wrong sign, a 10%
       point taken from the wrong rail or a doubled margin all pass it.
     - high
     - The margin code is tested on PWL waveforms with known crossings,
       both data edges, at 1.8 and 1.6 V, exact to 1 ps.
     - tests/stage.test runs the bench's deck, ngspice, waveform reader
       and margin code on a block of PWL outputs: request after and before
       the data, both data edges at different slopes, 1.8 V after 20 ns
       low and 1.6 V after 1 ns low, every margin within 1 ps of the
       hand-worked one, and a data edge that settles exactly as req_out
       crosses 50% and 1 ps later.
   * - 18
     - One STA path per output can miss the worst launch, because an
       extraction can reorder paths that OpenSTA puts within a few percent
       of each other (1.90 and 1.84 ns coming out 1.85 and 1.93 ns).
     - high
     - The bench launches through every sensitisable input of each output's
       cone.
     - The stage bench's launch list (test stage-launches): every input
       of every cone, both edges, with the others high.
   * - 19
     - A whole-word launch on a deeper gate cannot be built, because a nand4
       fed through buf_2 from another nand4 never starts all low.
     - medium
     - A launch is a change of the whole input word at the ports, and
       deeper gates see what that gives them.
     - The stage bench's launches are words at the ports (tests
       stage-launches and stage-function).
   * - 20
     - The platform's power grid script stopped with PDN-0185 on a 7-row
       core, 28.56 um high, before any DEF was written.
     - low
     - The core has at least nine rows and is about 29 um wide or more.
     - ``make block`` in CI: the core has nine rows of 64 sites (29.44 by
       36.72 um), and the platform's power grid script runs on it (commit
       2730f0f).
   * - 21
     - A change of segment count steps the delay by more than a pick may
       miss: one to two segments at L = 2 um moved the delay by +5.7%, and a
       1.14 ns target interpolated across that step came out -5.1%.
     - high
     - One segment count over a family's range, or table rows on both sides
       of every change of count, interpolation within one count only, and a
       target inside a step refused. The spread hand check uses the slope
       within one count.
     - The segment rule keeps four segments from 0.6 to 10 um, so the
       calibrated range has no step, and the sizing bench's interpolation
       refuses a target between two counts (tests/dlyr_sizing.test). Not
       built yet: a table test with a target inside a step, with the
       calibration work, and the dlyr_X_delay rows.
   * - 22
     - Shifting one segment understates a length spread. A lithographic
       shift moves every gate: dlyr_l at 7 um in 7 segments moved 30.6 ps
       for one segment and 214 ps (5.1%) for all.
     - medium
     - Every gate of Mn2 shifts by 0.020 um, so N segments move the total
       by N x 0.020 um. The locked spread rows say so.
     - Not built yet: the spread study.
   * - 23
     - Resets placed by the fold miss long single-row strings (-8.5% after
       1 ns low at 5.5 um, ss), and a settled start came +5.6% against 20 ns
       low at 7 um, ss, which uses up the 5% that the arcs check allows,
       because its trials start from the operating point.
     - medium
     - A reset sits on every joint of Mn2, and the settled start must lie
       within 1% of the delay after 20 ns low.
     - ``make sizing`` on commit df0b6fb: the settled start lies within
       +0.66% of the delay after 20 ns low at tt, at ss and 100 C and at ff,
       and reaches +1.70% at ss, 1.6 V and -40 C, a miss listed in
       signoff/pending. dlyr_m_recovery is measured on the extracted
       at12t_dlyr_m, -0.09% at tt with wire resistance. The arcs check of
       ``signoff`` passes on the extracted at12t_dlyr_m at all three
       corners against the characteriser's rises after 20 ns low (run on
       commit f7c88e0, for example 2354 against 2351 ps at tt, slew
       282.3 ps, load 67.5 fF).
   * - 24
     - The gencell generator cannot draw an uncontacted strip: an
       nfet_01v8 gencell with diffcov 0 still has contacts and li1 on both
       sides.
     - low
     - Mn2's segments are abutted gencells on shared, contacted diffusion,
       and the width limit and node capacitance follow from that.
     - ``dlyr`` draws Mn2 as gencell segments on shared, contacted
       diffusion, with a reset on every contact. at12t_dlyr_m passes lvs
       against the template's schematic, and its extracted netlist carries
       the joints' diffusion.
   * - 25
     - Implants stopped exactly on the rail edge. In a placed and routed
       trial block, an MX nand4_1 ending at x = 59.80 um below a VGND rail
       and an R0 buf_2 starting there above it, with taps in the other two
       quadrants, touched at a single corner, and the kit's KLayout deck
       reported nsdm.1 and nsdm.2 there and psdm.1 and psdm.2 at VPWR rails.
       signoff's abutment check passed, because it places no cell
       diagonally.
     - high
     - Every logic cell draws n+ 0.19 um past its VGND rail and p+ 0.19 um
       past its VPWR rail, and the tap carries an n+ strip across VGND and a
       p+ strip across VPWR, so cells that meet across a rail overlap there.
       The tests in tests/implants.test read the implants back from the
       written GDS. An array of every ordered pair of inv_1, buf_2, nand4_1
       and tap placed diagonally across both rails, with taps, inv_1 or
       nand4_1 and buf_2 in the other two quadrants (96 junctions), was
       checked with the kit's KLayout deck outside the repository: 88
       implant errors (22 each of nsdm.1, nsdm.2, psdm.1 and psdm.2) with
       the cells of commit 7391e90, none with those of *Template repair*.
       That array is not committed and CI does not run it.
     - signoff's routed check in CI, from *Routed block* on. The block's
       272 instances cover every site of its 1081.04 um^2 core (``make
       block`` on commit 2730f0f), so cells meet across every rail, side by
       side and diagonally, and the kit's KLayout deck and Magic's rules
       found no violation in it.
   * - 26
     - With six Mn2 segments from 0.9 um and fewer below, every change of
       count below 0.9 um stepped the delay by 4.1 to 4.6% at tt, and with 2 fF
       added on S1 and on each joint the steps grew to 7.2 to 7.6% and the
       six-segment floor to 1.059 ns. The 1 ns target of dlyr_s then fell
       inside the step from five to six segments (0.988 to 1.059 ns), and
       the 0.9 ns end of the span inside the step from four to five.
     - medium
     - Mn2 keeps four segments from 0.6 to 10 um, up to 2.5 um each. Four
       0.15 um segments gave 0.808 ns with the same 2 fF.
     - ``make sizing`` on commit df0b6fb sweeps from 0.6 um (0.582 ns at tt
       on the schematic, 0.720 ns drawn and extracted with wire resistance
       in a ``make dlyr`` run). Not built yet: the extracted calibration table
       and its span test.
   * - 27
     - At ss, 1.6 V and -40 C, a corner that the PDK's cell libraries carry
       but the specification does not name, the reduced-swing line ran out
       of headroom. S2 reached only 0.90 V through Mp3 and the diode Mp2,
       so Mn5 barely turned on. The rise took 4.99 ns at L = 0.15 um
       against 0.815 ns at 100 C, the 22-stage cell 3.04 times the chain,
       and the settled start came 1.25% above the delay after 20 ns low.
     - medium
     - Mn5 is an lvt device (3.63 ns at L = 0.15 um), and the sizing bench
       runs ss at -40 C as well. The diodes Mp2 and Mp4 are the reference
       design's reduced-swing line, which the library keeps, so the
       headroom stays short.
     - ``make sizing`` on commit df0b6fb: the 22-stage cell is 3.65 times
       as slow as at tt against the chain's 1.47, and the settled start
       +1.70%. Both are listed misses in signoff/pending, and
       ``library:review:27`` stays open.
   * - 28
     - The joints of Mn2 overshoot VPWR in the schematic benches: 1.89 V at
       L = 0.15 um, 2.19 V at 3.5 um and 2.78 V at 10 um at tt, and 2.99 V
       at 10 um at ff. The overshoot grows with the segment length, which
       reaches 2.5 um, and comes from the quasi-static channel charge that
       the Long devices part of the measured facts describes.
     - low
     - No fix yet. Shorter segments lower the overshoot (2.09 V with four
       0.6 um segments in a scratch run) but bring back a change of count
       inside the calibrated span (row 26). The sizing bench reports the
       highest joint voltage of every cell.
     - ``make sizing`` prints the peak of every swept cell. Not built yet:
       a check of the delay against a model that does not move the channel
       charge at once.
   * - 29
     - With Mn2's rows at 0.30 to 0.95 um and 1.22 to 1.87 um, their
       low-threshold implant reached 0.12 um from VGND, and two delay cells
       flipped across VGND put it 0.24 um apart, against 0.38 um for
       lvtn.2 (signoff's abutment check, in KLayout). Moving every
       low-threshold device up to start at 0.37 um puts row B's top at
       1.94 um, 0.27 um from the template's n-well edge against 0.34 um for
       diff/tap.9, and a neighbour's n-well reaches 0.19 um into the cell.
       The first fix raised the n-well edge to 2.28 um over the string,
       which left a 0.07 um step in the n-well beside every delay cell,
       against the template's one edge for every cell.
     - high
     - The low-threshold devices start 0.37 um above VGND, and Mn2 is
       0.61 um wide (*Delay cell repair*), so its rows sit at 0.37 to
       0.98 um and 1.25 to 1.86 um under the template's straight n-well
       edge at 2.21 um. The narrower Mn2 costs 0.6 to 1.8% of delay at one
       length and no area (doc/dlyr.md, Departures from the template).
     - signoff's drc and abutment checks on at12t_dlyr_m at 4.52 um, which
       place it beside every row cell and the tap in every flip, and
       tests/dlyr_well.test, which reads the written GDS of cells at 0.15,
       0.6, 4.52 and 10 um and finds the n-well edge at 2.21 um across the
       whole width and the low-threshold implant 0.19 um or more inside
       the left and bottom edges. Fill cells draw the template's edge, so
       they meet the delay cell as every other cell does; they come with
       *Routed block*.
   * - 30
     - The gencell generator centres a device on its own origin, so it
       draws a gate of an odd number of 0.005 um grid steps one step long:
       a 1.255 um segment came out 1.26 um, which lvs's 1% tolerance would
       not show.
     - medium
     - ``dlyr`` draws such a segment one step long and erases a 0.005 um
       strip of its poly back to diffusion after the cell is flattened.
     - tests/dlyr.test extracts the drawn cell and checks that the
       segments of 5.025 um (1.255 um three times and 1.260 um) and of
       0.155 um are drawn at their own lengths. The review found the same
       for 1.875 and 2.495 um segments.
   * - 31
     - Extra delay cells in build/ turn CI red. A user's cell left in
       build/lef/ gave "6 files are committed and 7 built:
       at12t_dlyr_3p200.lef" in the rebuilt check, and ``signoff extract``
       refuses a cell that the configuration does not list.
     - high
     - ``make dlyr L=3.2`` draws a cell of the user's own length into
       build/dlyr/NAME/ with its GDS, LEF and schematic, a generated scratch
       configuration that lists it (with wire resistance) and a generated
       copy of the dlyr bench. Nothing goes into build/gds, build/lef or
       build/schematics, and the generator refuses a library cell's name.
       Calibration and study cells follow the same rule.
     - tests/dlyr_user.test builds at12t_dlyr_3p200 with ``make dlyr``,
       finds the library's build folders unchanged, runs ``make cells`` and
       ``signoff run --only rebuilt``, which passes with exactly the
       committed files as items, then extracts and simulates the cell
       through its generated configuration.
   * - 32
     - The routed check needs every row cell in the block. If the
       calibration registered at12t_dlyr_s and at12t_dlyr_l without placing
       them in the stage, the routed check would fail between the
       calibration and the core cells.
     - high
     - *Calibration* places both cells in the stage between ports of their
       own, and *Core cells* starts after it.
     - Not built yet: the routed check after *Calibration* lands.
   * - 33
     - Interpolation cannot meet 1% across a change of segment count. With
       wire resistance, 0.295 to 0.300 um stepped the delay from 0.537 to
       0.573 ns (+6.7% at tt, +7.1% at ss), and the steps at 0.45 and
       0.6 um were +6.1% and +5.4%, so a target in such an interval misses
       by about half the step.
     - medium
     - The 1% holds within one segment count. The table lists every step
       interval with its size, and the lookup refuses a target inside one.
     - Not built yet: the table's interval check and the lookup's step
       refusal, with *Calibration*.
   * - 34
     - The budget had no line for the sizing bench, and wire resistance
       slows simulation. One dlyr_m transient at ss took 0.6 s with wire
       resistance against 0.2 s without it at ngspice's own step, and 5 s
       against 1 s at a forced 10 ps step, so five delay cells at three
       corners and 49 points come to about 6.5 minutes on two cores at the
       free step and about 30 minutes at 10 ps.
     - medium
     - The budget has a line for the sizing bench, whose chains now stop
       about a third past their slowest stage at each corner. The
       characteriser leaves the time step to ngspice and checks its tables
       against the arcs check's 2 ps. A whole CI run is timed with wire
       resistance.
     - The CI run timed in the README with wire resistance, and
       ``make sizing`` timed on two cores. The characteriser leaves the
       step to ngspice with ``reltol=1e-5`` in every simulation, because
       at the default 1e-3 the free step moved dlyr_m's rise at ss by 10%
       and inv_1's fall by up to 18 ps. The arcs check then agrees within
       its 5% or 2 ps at every point it simulates. The README gives the
       characteriser's time in a CI run on two cores.
   * - 35
     - A minimum low pulse width on A fails the arcs check on a correct
       cell. arcs wants a cell disturbed 30% short of a stated width, and
       with a reset on every joint the next delay moved -0.08% after 1 ns
       low, so nothing is disturbed.
     - medium
     - The least low time is stated in the delay cell's guide and judged by
       the recovery rows. Liberty carries min_pulse_width_low on A only
       where the arcs check can judge it as stated.
     - The dlyr_m_recovery row at three corners. ``make lib`` measures the
       least low time at three input slews (at 0.1225 ns, 0.240 ns at tt
       and 0.301 ns at ss on commit 5c64f2c) and the delay cell's guide
       states it. The arcs
       check does not simulate a pulse width on a combinational cell, so
       the Liberty carries none, and a ``tool:`` row in signoff/pending
       says so.
   * - 36
     - Splitting Mn2's segments is no fidelity test. Each segment of
       dlyr_m split into 1, 2, 4 and 8 series devices gave 1.999, 2.118,
       2.357 and 2.854 ns at tt, because each shorter device falls into a
       shorter length bin with a higher threshold, and an eight-way split
       of 0.63 um segments found no model bin.
     - high
     - Mn2 keeps four segments. The model's uncertainty is measured with
       BSIM4's transient non-quasi-static mode on Mn2 (1.982 against
       2.000 ns and a joint peak of 2.16 against 2.33 V at tt in a planning
       run).
     - Not built yet: the non-quasi-static check of the sizing study, with
       *Second sizing round*.
   * - 37
     - A fixed leakage bound fails the long cells, and the transient shunt
       hides leakage. With resets at 0.18 um, A-high leakage was 69, 100
       and 163 pW for 4, 8 and 16 segments, and rshunt = 1e12 ohm read 299
       to 880 pW on the same cells.
     - high
     - The bound scales with a dlygate4sd3_1 chain of equal delay, and
       leakage is measured at the operating point with the shunt raised to
       1e30 ohm.
     - Not built yet: the leakage figure of the sizing study, with *Second
       sizing round*.
   * - 38
     - The input-load target and fall over rise leave a narrow window. With
       the adjuster and the resets buffered, Mp6 and Mn6 at 1.5 um on A gave
       5.3 to 6.3 fF, and at 0.75 and 0.65 um 3.4 to 4.0 fF with fall over
       rise 0.323 at 0.15 um (ff, -40 C).
     - medium
     - Fall over rise is held over the calibrated span (a rise of 0.9 ns
       and more) and reported at 0.15 um.
     - Not built yet: the sizing bench's limits table, with *Second sizing
       round*.
   * - 39
     - Short segments put count steps inside the calibrated span. With
       segments of at most 0.63 um the count changes every 0.63 um, with
       steps of +4.5%, +4.2% and +4.0% at 3.78, 4.405 and 5.04 um, and a
       quarter of 2 to 4 ns fell in refused steps.
     - high
     - No new segment rule. Mn2 keeps four segments over the calibrated
       span.
     - The segment rule's tests in tests/dlyr_sizing.test and
       tests/dlyr.test (four segments from 0.6 to 10 um). Not built yet:
       the calibration table's step list, with *Calibration*.
   * - 40
     - The sizing bench cannot stay under 3 minutes on extracted chains. A
       deck of 43 extracted nand4_1 over seven temperatures took 97 s on one
       core against about 70 s for the schematic chain, a projection of
       about 230 s before wire resistance.
     - medium
     - ``make sizing`` gets 4 minutes. One-off studies run outside CI under
       a target of their own, and each figure names its run.
     - Not built yet: the timed CI run with the extracted chains, with
       *Second sizing round*.
   * - 41
     - buf_2 cannot be drawn at every length that the template accepts.
       ``cells/build.tcl --p-length 0.16 ... at12t_buf_2`` exits 2 at 0.15
       and 0.16 um, while inv_1 and nand4_1 build there.
     - low
     - buf_2 refuses a length under 0.17 um with its reason (its X bar has
       no room between the inner node's pad and the far supply contact),
       and the README's template table says so. The library draws at
       0.17 um.
     - tests/p_length.test, p-length-build-buf2-short, on *Leakage*.
   * - 42
     - A study at another p length could overwrite the committed views.
       ``cells/build.tcl --p-length 0.20 --gds X --lef lef --schematics
       schematics at12t_inv_1`` exited 0 and left lef/at12t_inv_1.lef and
       schematics/at12t_inv_1.spice at 0.20 um.
     - medium
     - ``--p-length`` refuses lef/ and schematics/ as well as build/gds,
       build/lef and build/schematics.
     - tests/p_length.test, p-length-build-committed and
       p-length-build-committed-lef, on *Leakage*.
   * - 43
     - The p-length refusals could be passed by. ``set at12t::p_length
       0.12`` was read back unchecked, 0.14999999999 and 0.1500004 were
       snapped to 0.150, and 1e300 was accepted.
     - medium
     - The length is checked each time it is read, judged as typed (a
       hair under 0.15 um or off the grid is refused), and refused past
       0.5 um.
     - tests/template.test, p-length-read-checked,
       p-length-below-by-a-hair, p-length-off-grid-by-a-hair and
       p-length-past, on *Leakage*.
   * - 44
     - The README said that every extracted figure includes wire
       resistance, while the leakage of the comparison and p-length pages
       comes from netlists extracted without it.
     - low
     - The README and both pages say that leakage is read at the operating
       point without wire resistance, and why. In the review's run (both
       extractions of commit 89ad04a, an operating point without rshunt,
       not committed) the two netlists held the same devices with the same
       sizes and junction areas, and gave 100.019 and 100.016 pW for
       nand4_1 with every input high at tt.
     - tests/kit_compare.test, compare-leak-wired and
       compare-deck-leak-dc, on *Leakage*.
   * - 45
     - The 7 by 7 grid missed fresh ngspice by more than 5% and 2 ps
       between its points, always fast: inv_1's fall at ff read 40.0
       against 46.9 ps at a slew of 1.075 ns and 6.5 fF (-14.7%), and 36
       midpoints missed over the cells and corners. The arcs check looks
       at grid points and bends only, so nothing caught it.
     - medium
     - The slew index gains 0.4287, 0.988 and 1.217 ns and the load index
       15.5 fF. ``make lib-midpoints`` runs the midpoints again: on commit
       5c64f2c 4 of 5292 points miss, inv_1's fall at ff at 1.36 ns and
       3.6 to 9.5 fF, where the delay crosses zero (27.3 against 31.3 ps),
       and signoff/pending lists them.
     - ``make lib-midpoints`` (tests/lib_midpoints.test for its
       comparison), on *Characterisation*.
   * - 46
     - The least low time was measured at a 0.01 ns slew only. At 0.1225
       ns it is 0.241 ns at tt and 0.301 ns at ss, and a 0.25 ns low pulse
       at ss brought the next rise 15.8% early (2.787 against 3.311 ns),
       while the characteriser reported 0.220 ns.
     - medium
     - The sweep runs at 0.01, 0.1225 and 0.2823 ns, and the guide gives
       the time for each slew beside the 1 ns that the recovery rows judge.
     - ``make lib`` (build/lib/at12t_least_low.txt) and the char-least-low
       tests in tests/char.test, on *Characterisation*.
   * - 47
     - Energies were not settled at ngspice's own step. dlyr_m's rise
       energy at ss moved by up to 7% against a run with a maximum step of a
       500th of the window, and a longer window moved it by 19%, because
       the default chgtol of 1e-14 C is a third of the charge of an edge.
     - low
     - ``chgtol=1e-15`` in the ``[spice]`` options, for the characteriser
       and ``signoff`` alike. In a scratch run of dlyr_m's 7 by 7 deck at
       ss (not committed) its energies then lay within 1.7% of the
       fine-step run, for 36 s against 26 s per deck.
     - signoff's arcs check within its factor of 1.35; the ideal cell's
       energy in tests/char.test, on *Characterisation*.
   * - 48
     - A simulation that failed stopped the run naming the deck, not the
       arc and point: a deck holds up to 196 trials.
     - low
     - Each trial writes a marker to standard error before it runs, and the
       error names the trial whose marker comes before the failure.
       Standard error is opened for appending so that the markers stay in
       order with ngspice's own messages.
     - char-failed-simulation in tests/char.test, on *Characterisation*.
   * - 49
     - The tap bench could not fail on the wells. Its extracted netlist
       holds no tie or diode, so tap_well_leak gave the same 1.6 fA on a
       tap with no well ties as on the real one.
     - low
     - tap_well_leak is dropped. tap_rail_leak stays, because a path
       between the rails fails it, and the ties are judged in the layout
       by lvs and, in a routed block, by the DRC deck's well and latch-up
       rules.
     - The routed check, on *Routed block*.

   * - 60
     - The stage bench left VDD and VSS out of ``extresist``, which dropped
       the cells' own contact and rail resistance along with the mesh. At
       tt the least margin read 312.2 ps against 287.6 ps with only the
       mesh made ideal, and at ss 640.7 against 609.7 ps, 25 to 31 ps on
       the optimistic side. The 1.0 and 3.7 kohm given as the reason were
       the body ties' resistance; the mesh itself lies within 20 ohm of
       its pins.
     - high
     - Every net keeps its resistance, and only the supply nodes that the
       pin reaches through resistors below 20 ohm are merged into the pin
       (286 of VDD and 348 of VSS on this block, where no supply node lies
       between 20 and 55 ohm).
     - ``stage::merge_mesh`` in benches/stage.tcl, tests stage-mesh-merge
       (19.9 and 20.1 ohm on either side of the limit) and
       stage-extract-block. ``make stage`` on commit 151f892 gave 278.7 ps
       at tt with the ramp of row 62.
   * - 61
     - A VSS rail cut from its met4 strap (13 via shapes erased at x = 17.3
       to 19.0 um, y = 20.2 to 20.6 um, feeding six cells of the q[2] path)
       reached VSS only through the taps and the substrate. With ideal
       supplies the bench read 312.2 ps, as on the intact block; with
       every resistor kept it read -48.7 ps.
     - high
     - As row 60: a cut rail lies kilohms from the pin, so it is not merged
       and keeps its resistance.
     - The bench's procedures on that GDS at tt, on commit 151f892: -60.2 ps
       (word rise after 1 ns low, at q[2]), so stage_margin fails. No test
       in CI plants this case.
   * - 62
     - The bench drove a 0.1 ns ramp from rail to rail, while the SDC's
       0.1 ns input transition is a 20% to 80% time in the Liberty's
       thresholds, a 0.167 ns ramp. The margin read 9.3 ps high at tt,
       and the hand check compared a faster edge with OpenSTA's.
     - low
     - The bench's inputs ramp in 0.1 / 0.6 ns.
     - benches/stage.tcl (``ramp``) and test stage-ramp.
