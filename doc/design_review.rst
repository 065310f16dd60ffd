Design review
=============

The rows below come from the design review of the at12t architecture, held
before design work started, and from a second set of cases raised later
against the architecture and the specification. Each row gives a case that
breaks the architecture as it stood, how severe it is, what was changed, and
the test or run that covers it. Where that test does not exist
yet, the row names the issue that builds it, and signoff/pending holds a
``library:review:N`` row until it does.

Issues are named by their titles: *Row template* (row template and the central
row cells through signoff in CI), *Delay cell circuit* (sizing across corners,
temperature and low time), *Delay generator* (``dlyr L`` and at12t_dlyr_m
through signoff), *Characterisation* (Liberty and Verilog for the central
cells) and *Bundled stage* (the routed block and its margin, not yet filed).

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
     - Not built yet. The schematic sweep comes with *Delay cell circuit*,
       the generator tests with *Delay generator*, the table span test and
       the dlyr_s_delay row with the calibration work.
   * - 2
     - ``remove_buffers`` deletes buf_2 and buf_8 from a hand-written netlist
       in this machine's OpenROAD (RSZ-0026), and ``repair_timing`` resizes
       and removes buffers, so the routed block would lose row cells.
     - high
     - Every instance of the stage is set dont_touch, the delay instances
       on a line of their own. The master list is checked after the flow
       (see row 15).
     - Not built yet: the routed check and the dont_touch fault come with
       *Bundled stage*.
   * - 3
     - With Mn6's gate floating, S3 is never pulled down and Y stays low, so
       the low-level row passes and the rise measure finds no edge, which
       voids the run instead of failing it.
     - high
     - Two fault entries, one for lvs and one for dlyr_m_high. Levels are
       read at fixed times, the delay measures are listed in may_fail, and
       every run sets rshunt to 1e12 ohm.
     - Not built yet: both entries come with *Delay generator*.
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
     - The stage bench launches, for every data output and both edges, the
       transition through its slowest sensitised input, and reports the
       least margin.
     - Not built yet: the stage bench comes with *Bundled stage*.
   * - 6
     - The resistance of Mn2 rose 35% from 25 to 125 C while a nand4 chain
       slowed 4.5% and the threshold-set part of the delay fell 28%. Their
       balance moves with L, so one tuned cell can track and another miss.
     - high
     - The calibration table carries a 125 C column, and each pick is
       checked there before its layout is frozen.
     - Not built yet: the schematic tracking figures come with *Delay cell
       circuit*, the track rows with the matching study.
   * - 7
     - The rising delay depends on how long A was low: 2.56 ns from a cold
       start, 2.50 ns after 20 ns low, 2.34 ns after 1 ns and 2.15 ns after
       0.3 ns in the first candidate at L = 2 um.
     - high
     - A reset device restores the node between Mn2 and Mn3 while A is
       low. Every bench and the characteriser hold A low for 20 ns before a
       measured rise, and the datasheet gives the least low time.
     - Not built yet: the recovery rows come with *Delay cell circuit* and
       *Delay generator* (see also row 13).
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
     - At most two segments. The template puts the n-well edge at 2.21 um,
       which leaves 0.3 to 1.87 um for n diffusion. The spread study reads
       the drawn length back from the extracted netlist.
     - Not built yet: the segment tests come with *Delay generator*, the
       drawn lengths with the spread study.
   * - 10
     - The bench takes data at 10% of its final rail and OpenSTA at 50%, a
       gap of about 83 ps at tt, so no tolerance could catch a factor of 2
       on a 100 ps margin.
     - medium
     - Data and request path delays are each compared with OpenSTA at 50%,
       within 15%.
     - Not built yet: the margin hand check comes with *Bundled stage*.
   * - 11
     - The kit's dlygate4sd3_1 gives about 0.59 ns, so no chain of them has
       dlyr_m's 2 ns delay. Two in series give 0.83 ns, below the 0.9 ns
       span of the calibration table, yet the locked rows power_equal_dlyr
       and power_dlygate_chain name two gates.
     - low
     - A delay cell is generated for the measured delay of the kit chain
       and the two are compared. Whether two gates can be matched inside the
       table is still open.
     - Not built yet: the power study.
   * - 12
     - The stage margin is measured only after a 20 ns low phase. A stage
       with a 2.00 ns request and data settled at 1.95 ns reports +50 ps,
       but after a 1 ns low phase the recovery row allows the request to
       take 1.90 ns, so in a running pipeline req rises 50 ps early.
     - high
     - The stage bench repeats each launch after the least low time that
       the datasheet gives (min_pulse_width_low on A) as well as after
       20 ns, and reports the least margin of both. No delay cell exists
       yet, so this was not simulated.
     - Not built yet: the stage bench comes with *Bundled stage*.
   * - 13
     - The locked recovery rows have max = 5 and no min. A short low phase
       makes the delay shorter (-6.4% in the first candidate), so a signed
       figure passes any shortening, a reset device that does nothing
       included.
     - high
     - The dlyr bench prints recovery_pct as the size of the change,
       \|t(1 ns) - t(20 ns)\| / t(20 ns) x 100, so the locked max bounds
       both signs. Its tests include one case that is shorter and one that
       is longer. The locked limits are not changed.
     - Not built yet: the dlyr bench and its tests come with *Delay
       generator*.
   * - 14
     - Single-input launches miss the slower fall when a whole word changes
       at once. ``make nand4-word`` on the extracted at12t_nand4_1 at tt and
       25 C, 0.1 ns ramp, loaded by one nand4_1 input, gave a Y fall of
       74.8 ps through A alone, 98.1 ps through D alone and 108.3 ps with all
       four inputs rising together from all low. The case holds.
     - high
     - For the nand4 gates on the worst path, the stage bench adds launches
       in which all inputs rise together from all low, and takes them into
       the least margin.
     - Not built yet: the stage bench comes with *Bundled stage*.
   * - 15
     - With the delay instances' dont_touch removed, the resizer removes the
       delay cells and the flow's last step stops on the missing masters.
       No GDS is written, the stage bench has nothing to simulate, and a
       build failure is no catch.
     - high
     - The block flow writes its outputs whatever masters remain. The
       master list is a separate check that runs after them and fails the
       project's own test, so the stage bench still runs and the margin row
       shows the lost delay.
     - Not built yet: the block flow and the dont_touch fault come with
       *Bundled stage*.
