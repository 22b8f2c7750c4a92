Characterisation
================

``tilesieve char`` characterises every cell of the library at each corner of the locked limits and writes one Liberty file a corner to ``build/lib/``, and a Verilog model of each cell to ``build/verilog/``. It simulates only the netlist that ``signoff extract signoff/ti.toml`` writes to ``build/extracted/CELL.spice``, because other extractions differ from it by more than signoff's arcs check allows. The kit's MOS models are read from ``cornerMOSlv.lib`` under ``$PDK_ROOT`` with the PSP model ``psp103.osdi``. ``make views`` copies both views to ``lib/`` and ``cells/CELL/CELL.v``, and signoff's rebuilt check compares the committed copies with the ones just built.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - models
     - VDD (V)
     - temperature (°C)
     - Liberty
   * - tt
     - ``mos_tt``
     - 1.20
     - 25
     - ``ti_typ_1p20V_25C.lib``
   * - ss
     - ``mos_ss``
     - 1.08
     - 125
     - ``ti_slow_1p08V_125C.lib``

Units and thresholds follow the kit's Liberty: times in ns, capacitance in pF, internal energy in pJ, leakage in pW, delays at 50% of the supply and slews from 20% to 80%. Input ramps are straight, so a ramp lasts its slew divided by 0.6.

.. list-table:: Table grids
   :header-rows: 1

   * - table
     - index
     - points
   * - delay, slew and internal energy
     - input slew (ns) by output load (pF)
     - 0.01, 0.035, 0.11, 0.36, 1.2 by 0.0005, 0.0015, 0.004, 0.011, 0.032
   * - setup and hold
     - data slew by clock slew
     - 3 by 3

Runs
----

Each ngspice process has its own folder under ``build/char/CORNER/CELL/``, with its deck ``deck.sp`` and its log ``run.log``. It runs with one thread (``set num_threads=1``) and without any ``.spiceinit`` (``ngspice -n``), and a pool starts one process a core. The operating points of every input state of a cell run first, in one process, and each output must lie within 10% of the rail that the datasheet's function gives, so a function that the netlist does not do stops the run before any arc. Then one process covers one arc at one input slew and sweeps the five loads with ``alterparam`` and ``reset``, so the kit's models are loaded once for five transients. Each transient has two windows: the input rises, the outputs settle, the input falls and the outputs settle again. A window lasts the ramp plus 0.6 ns plus 0.15 ns for each fF of load, and the output must end it within 0.1% of the supply of its rail, or the run fails.

``tilesieve char`` with cell names or ``--corner`` characterises a part of the library into ``build/char/partial/`` and leaves ``build/lib/`` and ``build/verilog/`` as they were. A cell named twice, an output without a function, a function that names an input, a tie whose function is not its constant, and a device line without ``w`` and ``l`` are refused before any run. A combinational input that switches more than one output is refused too, because the energy of its edge would be counted once on each output, and sharing it between outputs is not built.

Every figure is printed by ngspice as a line ``@@ NAME VALUE``. A run fails when ngspice exits with an error, prints an error line, or leaves out a figure that the characteriser expects, and a figure that is not a finite number fails it too.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - method
   * - delay and slew
     - one transient for each table point, both edges, with each side input at the state that the arc allows and that gives the greatest delay at the middle of the grid, chosen for each output edge
   * - pin capacitance
     - the charge into the pin over its swing, divided by the supply, for a rising and a falling ramp at an input slew of 0.11 ns and the smallest load
   * - internal energy
     - the supply energy of each output edge, less leakage, less half of the load's CV²
   * - leakage
     - the power delivered by the supply and by the inputs that are high, at the operating point of every input state, written with a ``when`` condition that includes the outputs

The supply energy of an edge is VDD times the mean of the charge that enters at VDD and the charge that leaves at VSS over the edge's window. A rising and a falling edge together then carry the whole CV² of the load, which is what signoff's arcs check removes from a rise and a fall, and each edge alone carries half of it, so the internal energy of either edge hardly moves with the load. Leakage is taken out with the supply currents of the static states before and after the edge, from their operating points, split at the middle of the input ramp. The current at the end of a window is no measure of leakage, because a slow output still draws its charging current there. The first paper's own definition of energy, which keeps the charge stored in the load, is used only in the energy study.

Latches and flip-flops
----------------------

A latch or flip-flop has a ``[state]`` table in its datasheet, and its outputs have the function ``IQ`` or ``IQN``.

.. code-block:: toml

   [state]
   kind = "flip_flop"   # or "latch"
   clock = "CLK"        # GATE for a latch
   data = "D"

A flip-flop stores on the rising clock edge and a latch is transparent while its clock is high. Set, reset and scan inputs are refused, and so are inout pins. A latch with more than one output is refused, because the energy of a data edge would be counted once on each output's data arc. ``tilesieve.char.sequential`` runs these processes for each cell and corner.

.. list-table::
   :header-rows: 1

   * - figure
     - method
   * - clock-to-Q
     - one process for each clock slew sweeps the five loads. Each transient runs five clock cycles: the first stores a value, two later edges are timed with both output edges, and two store nothing and give the clock pin's energy. The data edges between them have the clock's slew and give the data pin's energy. The longest time step is a tenth of the ramp, at most 5 ps. A latch also has its D to Q arc while open, taken with the combinational deck.
   * - setup and hold
     - a bisection of the data edge in one process for each point of a 3 × 3 grid of data slew by clock slew (0.01, 0.11 and 1.2 ns), for both data edges. A flip-flop's setup and hold and a latch's setup hold while the delay to the output stays within 1.1 times its value with a data edge 2 ns away. A latch's hold holds while the stored value stays within 10% of its rail when the data changes after the closing edge.
   * - minimum pulse width
     - the same bisection over the clock pulse (high for a latch, high and low for a flip-flop) at the three clock slews: the narrowest pulse that stores both data values with the delay from the pulse's rising clock edge to the output within 1.1 times that of the widest pulse
   * - pin capacitance
     - the charge into the clock and data pins over their swing
   * - internal energy
     - the clock pin's energy from the clock edges that store nothing, the data pin's energy from the data edges while the clock is low (``when : "!CLK"``), and each output edge's energy less that of a quiet clock edge, so that a clock edge that switches the output is not counted twice
   * - leakage
     - every input vector with each stored value, set by the clock in one transient, then averaged over 500 µs after 500 µs of settling, because the floating nodes of a clocked stack settle over microseconds

Each search takes at most ``MAX_STEPS`` (10) steps inside its process. The window runs from −0.5 to 1.0 ns around the clock edge, widened on each side by half of both ramps, so that it takes in negative setup and hold values. Both ends of the window are simulated first, and a window whose ends do not bracket the boundary fails with the table point named, never giving an end of the window as the result. The value written is the passing end of the last bracket. The Liberty has ``ff`` or ``latch`` groups, ``setup_rising`` and ``hold_rising`` (flip-flop) or ``setup_falling`` and ``hold_falling`` (latch) groups with rise and fall constraints, and ``min_pulse_width`` groups on the clock pin. Searches do not yet start from the neighbouring table point (``library:budget:characterisation`` on the pending list).

``tests/test_sequential.py`` characterises a latch and a flip-flop written for the tests (``tests/cases/sequential``) on a reduced grid, reads their Liberty in OpenSTA and Yosys, checks that setup and hold lie inside the window with the delay at the setup within 1.1 times its reference, checks the data pin's energy, the time step of the clock-to-Q runs and that the pulse-width limit on delay makes the pulse wider than storing alone does, and refuses a window that does not bracket its boundary, one step past ``MAX_STEPS``, a latch with two outputs and a garbled ``[state]`` table.

Cells without logic
-------------------

Tie cells have a constant function and a leakage value, and their output pin has no timing. ``ti_tap`` and ``ti_fill_1`` have only an area in the Liberty, with ``dont_touch`` and ``dont_use``. signoff cannot judge them in its logic and arcs checks, so each has a bench in ``benches/`` that prints the current between its rails, and the rows ``tap_rail_current`` and ``fill_rail_current`` of ``signoff/ti.toml`` hold it between −1 and 1 pA.

Verilog models
--------------

``tilesieve.char.verilog`` writes each model from the typical Liberty and the cell's datasheet. The ports are the signal pins in the order of the schematic, without the supplies, as in the kit's models. The function comes from the Liberty pin's ``function``, and a ``specify`` block gives each arc's delays and each timing check at the centre entry of its table at the typical corner. Each file says in its first line that it is generated and must not be edited.

Comparison with the kit
-----------------------

``make compare`` writes ``reports/kit_compare.md`` with ``tilesieve.char.compare``. It reads each ti cell and its kit counterpart from both Liberty files and both LEF files at the same corner and gives area, delay and output slew at an input slew of 0.1 ns and a load of 4 fF, input capacitance, internal energy and leakage, with the ratio of ti to kit. The report names the run that made it.

Tests
-----

``tests/test_char.py`` checks the inverter's input capacitance against Cox W L from the kit's oxide thicknesses (between half and all of it, because each device is off for part of the swing), the internal energy at 0.5 fF and 32 fF (the difference must be below a tenth of half of ΔCV²), one internal energy against a hand calculation from given charges and currents, an output settled just inside and just outside its 0.1% limit, a slow output whose energy must not move with a longer window and a slower one that must fail, the slowest side state picked in both orders, a two-input cell end to end, and a missing or garbled netlist, function or ngspice output, each of which must fail with a clear error.
