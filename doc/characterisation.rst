Characterisation
================

The Liberty files in ``lib/`` and the Verilog models in ``verilog/`` are written by the Tcl characteriser in ``char/``. It simulates the netlists that ``signoff extract`` writes, with the wiring's resistance and capacitance, in ngspice with the PDK's combined models, and writes NLDM tables. You can rebuild both with ``make lib``, which writes ``build/lib/`` and ``build/verilog/``, and copy them over the committed files with ``make views``. Both are generated files: change the characteriser and run it again rather than editing them.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Liberty file
     - Process
     - VDD
     - Temperature
   * - ``lib/at12t_tt_025C_1v80.lib``
     - tt
     - 1.80 V
     - 25 C
   * - ``lib/at12t_ss_100C_1v60.lib``
     - ss
     - 1.60 V
     - 100 C
   * - ``lib/at12t_ff_n40C_1v95.lib``
     - ff
     - 1.95 V
     - -40 C

Time is in ns, capacitance in pF, energy in pJ and leakage power in pW. Delays run from 50% of the input to 50% of the output, and transitions from 20% to 80% with a derate of 1. The input is a straight ramp whose 20% to 80% time is the table's slew.

.. list-table:: Table indices
   :header-rows: 1

   * - Index
     - Points
   * - Input slew (ns)
     - 0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.4287, 0.6507, 0.988, 1.217, 1.5
   * - Load (pF)
     - 0.0005, 0.00133, 0.00356, 0.00949, 0.0155, 0.0253, 0.0675, 0.18

The grid starts from 7 near-geometric points on each index. The slews past 0.28 ns and the load between 9.49 and 25.3 fF are split further, because there a small cell's output starts to move before its input is halfway, and its delay bends. On the 7 by 7 grid, fresh runs between the points missed the interpolated tables by up to 15% (inv_1, fall, at ff).

.. list-table::
   :header-rows: 1

   * - Quantity
     - How it is measured
   * - Delay, transition
     - Each input is ramped away from its start level and back, with the other inputs at a state that lets it through. Where several states do, the table keeps the slowest at each point.
   * - Internal energy
     - VDD times the charge that VPWR delivers over the edge's window, less the settled state's DC supply power over the window, less the load's C VDD\ :sup:`2` on the output's rising edge.
   * - Pin capacitance
     - Charge that the input source delivers over its swing, on the rising and the falling edge, at 0.1225 ns and 9.49 fF. ``capacitance`` is their mean.
   * - Leakage
     - Power from every source at the operating point of each input state, with gmin and abstol at 1e-15. ``cell_leakage_power`` is the mean over the states.
   * - Area
     - Width times height from the committed LEF.

The tables of every cell share one delay template and one energy template, each named for its grid of slews by loads (``at12t_delay_10x8`` and ``at12t_energy_10x8``).

The delay cell starts every trial with A high, so that each rise it measures follows 20 ns of A low, as on the delay cell's bench. It is marked ``dont_use`` and has a footprint of its own (``at12t_dlyr``), so synthesis and the resizer never insert it as a buffer. Neither keeps OpenROAD's resizer from removing it, so you set ``set_dont_touch`` on each delay instance (README, Using the library). Each logic cell's footprint is its own too. The tap and the two fill cells have area, footprint and leakage, and are marked ``dont_touch`` and ``dont_use``. A cell of no logic leaks only through the 1e15 ohm that the solver option ``rshunt`` puts from every node to ground, so its figure is VDD squared over 1e15 ohm, 0.00324 pW at tt (test char-fill-leakage compares the committed files with that at each corner).

The Liberty files serve timing and the resizer, not synthesis yet. Yosys's ``abc -liberty`` aborts on them, because inv, buf and nand4 cover no 2-input cut, and it maps once a 2-input gate such as nand2_1 exists.

Every transient leaves its time step to ngspice. Its accuracy comes from ``reltol=1e-5`` and ``chgtol=1e-15`` in the sign-off configuration's ``[spice]`` options, which the characteriser reads and ``signoff`` also applies. At the default reltol of 1e-3 the free step moved inv_1's fall by up to 18 ps and dlyr_m's rise at ss by 10%, and at the default chgtol of 1e-14 C dlyr_m's energy per edge moved by up to 7% against a run with a maximum step of a 500th of the window, where it now stays within 1.7%. A forced small step slows each transient with wire resistance several times. Each ngspice run has a ``.spiceinit`` that sets one thread, because ngspice ignores ``OMP_NUM_THREADS`` and two runs of two threads each on two cores took minutes for a 15 s deck. A failed simulation stops the run with the cell, arc and point of the trial that failed, which the deck names on standard error before each trial.

Typical figures
---------------

The table reads the committed Liberty files of commit 5c64f2c at an input slew of 0.1 ns and a load of 10 fF, the point at which the Verilog models take their delays. Energy is rise plus fall of the output. For at12t_nand4_1 the rows give input A, the fastest, and input D, the slowest.

.. list-table:: At 0.1 ns and 10 fF
   :header-rows: 1

   * - Cell and input
     - Corner
     - Rise (ps)
     - Fall (ps)
     - Energy (fJ)
     - Input (fF)
     - Leakage (pW)
   * - at12t_inv_1, A
     - tt
     - 129.1
     - 82.5
     - 6.52
     - 2.66
     - 11.0
   * - at12t_buf_2, A
     - tt
     - 128.3
     - 148.3
     - 33.4
     - 2.96
     - 33.1
   * - at12t_nand4_1, A
     - tt
     - 139.2
     - 171.8
     - 11.0
     - 2.82
     - 5.66
   * - at12t_nand4_1, D
     - tt
     - 162.6
     - 193.8
     - 19.2
     - 2.67
     - 5.66
   * - at12t_dlyr_m, A
     - tt
     - 1998
     - 140.4
     - 168
     - 13.0
     - 1015
   * - at12t_dlyr_m, A
     - ss
     - 3318
     - 184.6
     - 135
     - 12.9
     - 6727
   * - at12t_dlyr_m, A
     - ff
     - 1275
     - 113.0
     - 192
     - 13.2
     - 198

Least low time of the delay cell
--------------------------------

``make lib`` also writes ``build/lib/at12t_least_low.txt``. It holds, for each corner and for input slews of 0.01, 0.1225 and 0.2823 ns, the narrowest low pulse on A (from 50% to 50%) after which the next rise of dlyr_m comes within 5% of its delay after 20 ns low, with the output having fallen below 10% of VDD. The pulses run from 1.0 down to 0.08 ns, as far as each slew's ramp allows, at a load of 9.49 fF, and the time is interpolated between the last pulse that the cell follows and the first that it does not. The delay cell's guide states the figures. The Liberty files carry no ``min_pulse_width_low``, because the arcs check of ``signoff`` does not simulate a pulse width on a combinational cell, and ``signoff/pending`` lists that as a ``tool:`` row.

Verilog models
--------------

``char/verilog.tcl`` reads the typical Liberty and writes one behavioural module for each cell, with the power pins under ```ifdef USE_POWER_PINS``. Each specify block gives ``(A => Y) = (rise, fall)`` interpolated from the ``cell_rise`` and ``cell_fall`` tables at 0.1 ns and 10 fF. Icarus Verilog takes the delays with ``-gspecify``.

Checks
------

``signoff`` simulates the cells again in its logic, liberty and arcs checks, and holds ``lib/`` and ``verilog/`` equal to a fresh build in its rebuilt check. Its planted fault ``swapped_arcs`` swaps dlyr_m's ``cell_rise`` and ``cell_fall`` in the typical Liberty and must fail arcs. The Tcl tests in ``tests/char.test`` run an ideal switch inverter (20 kOhm up, 10 kOhm down, 5 fF on Y, 2 fF on A and 1 GOhm across the rails) through the characteriser and compare its delay, transition, energy, pin capacitance and leakage, in the tables and in the Liberty file, with the hand calculation within 2%. ``tests/verilog.test`` runs the delay cell's model in Icarus Verilog and checks that Y rises after the rise delay and falls after the fall delay of its specify block.

The arcs check compares the tables with ngspice at grid points and bends only. ``make lib-midpoints`` simulates every logic cell and dlyr_m again at the midpoints between the grid's points and compares the tables' bilinear interpolation with the fresh delays and transitions (``build/lib_midpoints/report.txt``). On commit 5c64f2c, 4 of the 5292 points (84 tables at 63 points each) miss by more than both 5% and 2 ps. All four are inv_1's fall at ff with an input slew of 1.36 ns and loads from 3.6 to 9.5 fF, where the delay crosses zero: the worst reads 27.3 ps against 31.3 ps in ngspice (-12.9%). ``signoff/pending`` lists them.

Run time
--------

The characteriser starts one ngspice run for each cell and corner, 15 in all, and runs as many at once as the machine has cores. The delay cell's decks take longest, because each also sweeps the low pulses. ``make lib`` took 119 s on eight cores on commit 5c64f2c, and 206 s on two cores in a CI run on the same commit (209 s on commit 1b20eba), against a budget of 8 minutes.
