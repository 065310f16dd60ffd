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

Time is in ns, capacitance in pF, energy in pJ and leakage power in pW. Delays run from 50% of the input to 50% of the output, and transitions from 20% to 80% with a derate of 1. The input is a straight ramp whose 20% to 80% time is the table's slew. The tables are indexed by 7 input slews from 0.01 to 1.5 ns and 7 loads from 0.5 fF to 0.18 pF, in near-geometric steps.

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

The delay cell starts every trial with A high, so that each rise it measures follows 20 ns of A low, as on the delay cell's bench. It is marked ``dont_use`` and has a footprint of its own (``at12t_dlyr``), so synthesis and the resizer never take it for a buffer. Each logic cell's footprint is its own too. The tap has area, footprint and leakage, and is marked ``dont_touch`` and ``dont_use``.

Every transient leaves its time step to ngspice. Its accuracy comes from ``reltol=1e-5`` in the sign-off configuration's ``[spice]`` options, which the characteriser reads and ``signoff`` also applies. At the default of 1e-3 the free step moved inv_1's fall by up to 18 ps and dlyr_m's rise at ss by 10%, while a forced small step slows each transient with wire resistance several times. Each ngspice run has a ``.spiceinit`` that sets one thread, because ngspice ignores ``OMP_NUM_THREADS`` and two runs of two threads each on two cores took minutes for a 15 s deck.

Typical figures
---------------

The table reads the committed Liberty files of commit f7c88e0 at an input slew of 0.1 ns and a load of 10 fF, the point at which the Verilog models take their delays. Energy is rise plus fall of the output. For at12t_nand4_1 the row gives input A, the fastest, and input D, the slowest.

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
     - 128.9
     - 82.5
     - 6.55
     - 2.66
     - 11.0
   * - at12t_buf_2, A
     - tt
     - 128.0
     - 148.2
     - 33.6
     - 2.95
     - 33.1
   * - at12t_nand4_1, A
     - tt
     - 139.0
     - 171.8
     - 11.0
     - 2.81
     - 5.66
   * - at12t_nand4_1, D
     - tt
     - 162.3
     - 193.8
     - 19.2
     - 2.67
     - 5.66
   * - at12t_dlyr_m, A
     - tt
     - 1997
     - 140.3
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
     - 193
     - 13.2
     - 198

Least low time of the delay cell
--------------------------------

``make lib`` also writes ``build/lib/at12t_least_low.txt``. It holds, for each corner, the narrowest low pulse on A (from 50% to 50%) after which the next rise of dlyr_m comes within 5% of its delay after 20 ns low, with the output having fallen below 10% of VDD. The pulses run from 1.0 down to 0.08 ns at an input slew of 0.01 ns and a load of 9.49 fF, and the time is interpolated between the last pulse that the cell follows and the first that it does not. The delay cell's guide states the figures. The Liberty files carry no ``min_pulse_width_low``, because the arcs check of ``signoff`` does not simulate a pulse width on a combinational cell, and ``signoff/pending`` lists that as a ``tool:`` row.

Verilog models
--------------

``char/verilog.tcl`` reads the typical Liberty and writes one behavioural module for each cell, with the power pins under ```ifdef USE_POWER_PINS``. Each specify block gives ``(A => Y) = (rise, fall)`` interpolated from the ``cell_rise`` and ``cell_fall`` tables at 0.1 ns and 10 fF. Icarus Verilog takes the delays with ``-gspecify``.

Checks
------

``signoff`` simulates the cells again in its logic, liberty and arcs checks, and holds ``lib/`` and ``verilog/`` equal to a fresh build in its rebuilt check. Its planted fault ``swapped_arcs`` swaps dlyr_m's ``cell_rise`` and ``cell_fall`` in the typical Liberty and must fail arcs. The Tcl tests in ``tests/char.test`` run an ideal switch inverter (20 kOhm up, 10 kOhm down, 5 fF on Y, 2 fF on A and 1 GOhm across the rails) through the characteriser and compare its delay, transition, energy, pin capacitance and leakage with the hand calculation within 2%. ``tests/verilog.test`` runs the delay cell's model in Icarus Verilog and checks that Y rises after the rise delay and falls after the fall delay of its specify block.

Run time
--------

The characteriser starts one ngspice run for each cell and corner, 15 in all, and runs as many at once as the machine has cores. Its three corners took 96 s on two cores (``taskset -c 0,1``, ``--jobs 2``) before the least low time was added, and ``make lib`` took 53 s on eight cores on commit f7c88e0.
