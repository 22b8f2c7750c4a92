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

``tilesieve char`` with cell names or ``--corner`` characterises a part of the library into ``build/char/partial/`` and leaves ``build/lib/`` and ``build/verilog/`` as they were. An extracted netlist older than its cell's schematic or its layout in ``build/gds/`` is refused, and the error names both files. The Liberty files of the corners are written to ``build/lib/.new/`` and moved into ``build/lib/`` together once the last corner is done, with SIGINT and SIGTERM held back until the last one is in place, so a corner that fails, or an interrupted run, leaves the earlier pair. They carry the time at which the run started, so a netlist or cell changed while it ran is newer than they are, and ``tilesieve views`` refuses them. Before the first run, a file must move from ``build/lib/.new/`` into ``build/lib/``, or the run stops at once. A file that cannot be moved stops the run with the new files kept in ``build/lib/.new/``, and the next run refuses to start until they are moved or removed. One ``tilesieve char`` at a time works in a tree (a lock on ``build/char.lock``), since each run empties the run folders it uses, and ``tilesieve views`` takes the same lock, so it copies nothing while a characterisation runs. An interrupt (SIGINT or SIGTERM) starts no further run and kills every ngspice process under way by its process id. A line is printed every ten ngspice runs of a cell, with the runs done, the runs planned for the cell at that corner and the time since the corner started (``tt ti_dfq_ppc_1   20 of 49 ngspice runs at   15.4 s`` in the CI run of commit 583e6ac). Another is printed as each cell of a corner finishes, with the time since the corner started, its number of ngspice runs and their summed wall time, and another as each corner finishes. ``--jobs N`` sets the number of ngspice processes at once, a whole number from 1 to 256. A cell named twice, an output without a function, a function that names an input, a tie whose function is not its constant, and a device line without ``w`` and ``l`` are refused before any run. A combinational input that switches more than one output is refused too, because the energy of its edge would be counted once on each output, and sharing it between outputs is not built.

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
     - the charge into the pin over the window from its edge to the next, once the cell has settled, divided by the supply, for a rising and a falling ramp at an input slew of 0.11 ns and the smallest load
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

A flip-flop stores on the rising clock edge and a latch is transparent while its clock is high. Set, reset and scan inputs are refused, and so are inout pins, unless the datasheet holds such an input at a level in a ``[held]`` table. A held pin is driven at its level by a DC source in every deck, its level is part of every leakage state, and the Liberty gives it as an input pin with no arc and no capacitance, so the cell is characterised as a plain latch or flip-flop. Holding a reset at its active level leaves the outputs stuck, which the run through ``EVENTS`` below refuses. A held clock or data pin, a held pin that is not an input, a level other than 0 or 1, and ``[held]`` on a combinational cell are refused before any run.

.. code-block:: toml

   [held]
   RESET_B = 1          # the reset of the kit's sg13g2_dfrbp_1, held off

A flip-flop may have a second output that follows ``IQN``. Every output is loaded with the same capacitance at each table point, and the energy of a clock edge that switches both is shared equally between their ``internal_power`` groups. A latch with more than one output is refused, because the energy of a data edge would be counted once on each output's data arc.

The datasheet is checked against the netlist before any arc, in the same first batch as the operating points of the combinational cells. One transient takes the clock and data pins through eleven edges (``EVENTS``), one every nanosecond at the middle slew, and reads each output at the end of every interval. Each output must lie within 10% of the rail that the stored value and the output's function give, where the stored value is that of a flip-flop storing on the rising edge or of a latch transparent while its clock is high. Otherwise the cell is refused, and the error names what the netlist does follow.

The edges of ``EVENTS`` are: clock rises, clock falls, data rises, clock rises, data falls, clock falls, data rises, clock rises, clock falls, data falls, clock rises.

.. list-table:: Stored value after each edge of ``EVENTS``, starting with clock and data low
   :header-rows: 1

   * - model
     - stored value (``-`` where it is not yet known)
   * - flip-flop, rising edge
     - 0 0 0 1 1 1 1 1 1 1 0
   * - flip-flop, falling edge
     - ``-`` 0 0 0 0 0 0 0 1 1 1
   * - latch, transparent while the clock is high
     - 0 0 0 1 0 0 0 1 1 1 0
   * - latch, transparent while the clock is low
     - ``-`` 0 1 1 1 0 1 1 1 0 0

The four models, each with the output following ``IQ`` or ``IQN``, give eight different sequences, and an output stuck at either rail follows none of them. A falling-edge flip-flop, a latch transparent while its clock is low, an output that follows ``IQN`` but is written as ``IQ``, and a latch written as a flip-flop are each refused with a statement of the model that the netlist follows.

``tilesieve.char.sequential`` then runs these processes for each cell and corner.

.. list-table::
   :header-rows: 1

   * - figure
     - method
   * - clock-to-Q
     - one process for each clock slew sweeps the five loads. Each transient runs five clock cycles: the first stores a value, two later edges are timed with both output edges, and two store nothing and give the clock pin's energy. The data edges between them have the clock's slew and give the data pin's energy. The longest time step is a tenth of the ramp, at most 5 ps. A latch also has its D to Q arc while open, taken with the combinational deck.
   * - setup and hold
     - a search of the data edge in one process for each point of a 3 × 3 grid of data slew by clock slew (0.01, 0.11 and 1.2 ns), for both data edges, with the middle load of the grid (4 fF) on every output, the centre over the whole window and every other point from its neighbours (see below). A flip-flop's setup and hold and a latch's setup hold while the delay to the output stays within 1.1 times its value with a data edge 2 ns away. A latch's hold holds while the stored value stays within 10% of its rail when the data changes after the closing edge. A latch's point is searched after two histories, with the latch opened once from the start and with it opened, closed on the old value and opened again, and the greater of the two values is written.
   * - minimum pulse width
     - the same bisection over the clock pulse (high for a latch, high and low for a flip-flop) at the three clock slews: the narrowest pulse that stores both data values with the delay from the pulse's rising clock edge to the output within 1.1 times that of the widest pulse, with the middle load of the grid (4 fF) on every output
   * - pin capacitance
     - the charge into the pin over the window from its edge to the next, once the cell has settled, divided by the supply, for the clock pin on the clock edges that store nothing and for the data pin on its edges while the clock is low, at a slew of 0.11 ns and the smallest load
   * - internal energy
     - the clock pin's energy from the clock edges that store nothing, the data pin's energy from the data edges while the clock is low (``when : "!CLK"``), and each output edge's energy less that of a quiet clock edge, so that a clock edge that switches the output is not counted twice
   * - leakage
     - every input vector with each stored value, set by the clock in one transient, then averaged over 500 µs after 500 µs of settling, because the floating nodes of a clocked stack settle over microseconds

The Liberty has ``ff`` or ``latch`` groups, ``setup_rising`` and ``hold_rising`` (flip-flop) or ``setup_falling`` and ``hold_falling`` (latch) groups with rise and fall constraints, and ``min_pulse_width`` groups on the clock pin.

Searches
~~~~~~~~

A search moves the data edge (or the clock pulse's width), where the larger values pass, and keeps a bracket with one passing and one failing end, both simulated. The value written is the passing end of the last bracket, never an end that was not simulated. After its first two trials a search takes at most ``MAX_STEPS`` steps inside its process, and it stops as soon as its bracket is no wider than its resolution. The window of a constraint runs from −0.5 to 1.0 ns around the clock edge, widened on each side by half of both ramps, so that it takes in negative setup and hold values. The window of a pulse runs from 0 to 2 ns. A trial of a delay search passes when the output has crossed half the supply at 1.1 times the relaxed delay after the timing edge, the delay measured to that crossing is itself within 1.1 times the relaxed one, and the output ends within 10% of its rail. The two readings of the crossing can part by a fraction of a time step near the boundary, so both are asked.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - ``MAX_STEPS``
     - 10 steps after the first two trials
   * - resolution
     - 1 ps, or a thousandth of the longer ramp where that is more (2 ps at a slew of 1.2 ns)
   * - margin of a start bracket
     - a quarter of the change in ramp between the point and its neighbour, plus 10 ps

The centre of each constraint table (0.11 ns on both pins) and every pulse are searched over the whole window. Both ends of the window are simulated first, and a window whose ends do not bracket the boundary fails with the table point named. Every other point of a constraint table starts from a prediction taken from its neighbours.

.. list-table::
   :header-rows: 1

   * - point
     - prediction
   * - centre
     - none, the whole window
   * - on the centre's row or column
     - the value of its neighbour toward the centre
   * - corner
     - the value of its neighbour of the same clock slew, plus the change that the same step of data slew makes on the centre's row

A point that starts from others first simulates its prediction, then the point one margin away on the side of the boundary that the first trial shows. These two trials form the start bracket. When both give the same verdict the start bracket does not hold, and it is widened to the window's end on that side. That end is simulated only when no later trial lands on its side, and then as the last step, so that the widened search still ends within ``MAX_STEPS``. A window end that gives the same verdict fails the search with the table point named. A prediction outside the point's window leaves the point to a search over the whole window. A held start bracket is far narrower than the window, so its search ends on a finer bracket in fewer steps. A widened search ends on a bracket no wider than that of a search over the whole window, except when its window end had to be simulated as the last step, which happens only when the boundary lies within a few picoseconds of that end. That bracket is then at most twice as wide.

A point's process starts once the processes of the points that it starts from have given their figures, and a failed source stops the point with both named. The pool takes the ready process with the longest chain of processes after it first, so each table's centre runs before the other runs of the cell, and no process waits for another that is not its source. A table of 3 × 3 points is three processes deep.

A latch has a process for each point after each of its two histories, and each follows the points of its own history. The histories differ at the closing edge. In ``ti_dlhq_ppc_1`` the node between the two PMOS devices of the feedback inverter is left floating above the supply when the latch first opens, and a closing edge ties it to the storage node, which leaves it near half the supply. A falling D is captured later after the second history. The written setup of a falling D comes from the second history and the hold from the first.

.. list-table:: Transients of one constraint point
   :header-rows: 1

   * - point
     - transients
   * - centre
     - 13: the delay with a relaxed data edge (none for a latch's hold), the two window ends and 10 steps
   * - start bracket held
     - 8 to 11: the relaxed delay, the two trials of the start bracket and 5 to 8 steps
   * - start bracket widened
     - up to 13

On the test flip-flop and latch of ``tests/cases/sequential`` at tt, with four workers and the latch searched after one history, the constraint processes took 232 s and 146 s of CPU, against 311 s and 194 s when every point was searched over its whole window. Both cells together took 610 s of CPU against 750 s. The pool's schedule of the measured runs takes 308 s on 2 workers and 84 s on 8 (377 s and 99 s before). The last bracket is 0.8 to 1.8 ps at every point, where it was 1.5 to 5.4 ps. One start bracket of 72 did not hold: the latch's rising setup at a clock slew of 1.2 ns lies 711 ps from that of its neighbour, beyond the margin of 464 ps, and its widened search ended on a bracket of 1.4 ps.

``tests/test_sequential.py`` characterises a latch and a flip-flop written for the tests (``tests/cases/sequential``) on a reduced grid and checks the figures as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - test
   * - Liberty
     - OpenSTA reads it with no warning or error line and names the register and latch arcs (``Reg Clk to Q``, ``Latch En to Q``, ``Latch D to Q``) with their setup and hold checks, and Yosys reads it with no warning. A missing ``sta`` or ``yosys`` fails the test.
   * - clock-to-Q
     - the flip-flop's entries at a clock slew of 0.11 ns and 4 fF lie within 1% of a plain transient written out in the test, whose rise and fall differ by more than 10%
   * - setup and hold
     - they lie inside the window with the delay at the setup within 1.1 times its reference. On ``ti_case_dfqd``, a flip-flop whose data input passes four inverters, the hold at 0.11 ns is about −250 ps (rising data) and −390 ps (falling data), and a plain transient keeps the stored value with the data edge 3 ps after it and loses it 3 ps before.
   * - searches from neighbours
     - the flip-flop's rising setup on a 2 × 2 grid: every point that starts from its neighbours holds its start bracket, ends within the resolution in fewer than ``MAX_STEPS`` steps, and brackets the same boundary as a search over its whole window, on a narrower bracket
   * - widened searches
     - a start bracket above and one below the boundary are widened and find it on a bracket no wider than the whole window's. A widened search whose window end does not bracket the boundary, and a margin that reaches past the window's end, fail.
   * - limits
     - one step past ``MAX_STEPS``, a search that stops early on a bracket just wider than its resolution, a start bracket that did not hold but was not widened, and a follower of a failed point are refused. The pool runs a follower after its sources and stops at the first fault.
   * - datasheets
     - a falling-edge flip-flop, a latch transparent while its clock is low, an output that follows ``IQN`` written as ``IQ`` and a latch written as a flip-flop (``tests/cases/sequential/behaviour``) are refused after the run through ``EVENTS`` and before any other run, as are a latch with two outputs and a garbled ``[state]`` table
   * - energy and time step
     - the data pin's energy, the time step of the clock-to-Q runs, and a pulse-width limit on delay that makes the pulse wider than storing alone does

Cells without logic
-------------------

Tie cells have a constant function and a leakage value, and their output pin has no timing. ``ti_tap`` and ``ti_fill_1`` have only an area in the Liberty, with ``dont_touch`` and ``dont_use``. signoff cannot judge them in its logic and arcs checks, so each has a bench in ``benches/`` that prints the current between its rails, and the rows ``tap_rail_current`` and ``fill_rail_current`` of ``signoff/ti.toml`` hold it between −1 and 1 pA.

The latch across its load range
-------------------------------

The constraint tables have no load index, so static timing applies them at every load up to ``max_capacitance``. ``benches/ti_dlhq_ppc_1_load.py`` tries ``ti_dlhq_ppc_1`` at each corner, on the extracted netlist, at every point of its Liberty's setup, hold and minimum pulse width tables, for both data edges or stored values, with the least load of the delay tables (0.5 fF) and with ``max_capacitance`` (32 fF) on Q. The latch is clocked as on a chip: it opens, closes on the old value and opens again before each capture. Each case prints the share of the swing by which Q stands at the value it should hold, and the rows ``latch_setup_over_load``, ``latch_hold_over_load`` and ``latch_pulse_over_load`` of ``signoff/ti.toml`` ask 0.9 of it.

.. list-table:: Cases of the load bench
   :header-rows: 1

   * - figure
     - case
     - read
   * - ``setup_stored``
     - D moves to the new value the Liberty's setup before GATE's closing edge, between 50% points
     - Q at the old value before the latch opens again, and at the new value after it closes
   * - ``hold_kept``
     - D moves the Liberty's hold after GATE's closing edge
     - Q at the old value before the latch opens again, and its worst level from before the earlier of the two edges to the end
   * - ``pulse_stored``
     - D moves while the latch is closed, then a GATE pulse of the Liberty's width between 50% points
     - Q at the old value before the pulse, and at the new value after it

One miss stands on ``signoff/pending``. With 0.5 fF on Q, every hold case lets Q move more than 10% of the supply, because the hold is searched with 4 fF on Q.

``benches/ti_dlhq_ppc_1_history.py`` checks the choice between the two histories of a latch's search. At each corner, on the extracted netlist, it searches the setup of a falling D at GATE slew 0.11 ns and D slew 0.01 ns with 4 fF on Q, after each history, with a deck and a bisection of its own. The row ``latch_setup_history`` holds the Liberty's value within 5% of the longer of the two.

Verilog models
--------------

``tilesieve.char.verilog`` writes each model from the typical Liberty and the cell's datasheet. The ports are the signal pins in the order of the schematic, without the supplies, as in the kit's models. The function comes from the Liberty pin's ``function``, and a ``specify`` block gives each arc's delays and each timing check at the centre entry of its table at the typical corner. Each file says in its first line that it is generated and must not be edited.

Comparison with the kit
-----------------------

``make compare`` writes ``reports/kit_compare.md``. It compares each ti cell with its kit counterpart at the same corner, and both cells go through the same extraction and characterisation: ``signoff extract signoff/ti.toml`` writes the ti netlists and ``signoff extract signoff/ti.toml CELL ... --to build/kit/extracted`` the kit cells' netlists from the kit's layout, ``tilesieve char`` writes the ti Liberty, and ``tilesieve char --kit`` writes ``build/kit/lib/kit_typ_1p20V_25C.lib`` and ``kit_slow_1p08V_125C.lib`` from the same benches, corners and models. None of ``build/kit`` is committed. Each stage prints its wall and CPU time, and the report names the commit that made it. The kit's own Liberty is printed beside the project's figures of the kit cells for reference, with the ratio of the two, marked † where they differ by more than 10%, because the kit's Liberty differs from a simulation of the kit's own extracted cells by up to 45%.

Each kit counterpart has a datasheet of the project's own in ``kit/CELL/CELL.toml``, written from the kit's netlist and Liberty: the pins in the order of the kit's ``.subckt`` line, the function, the ``[state]`` table of the latch and the flip-flop, and ``library = "sg13g2_stdcell"`` in place of a ``[layout]`` table, because the project does not lay these cells out. ``sg13g2_dfrbp_1`` has ``[held] RESET_B = 1``, and its second output ``Q_N`` is loaded as ``Q`` is.

.. list-table::
   :header-rows: 1

   * - ti cell
     - kit cell
     - figures
   * - ``ti_inv_1``, ``ti_buf_1``
     - ``sg13g2_inv_1``, ``sg13g2_buf_1``
     - area, delay and output slew of each edge, input capacitance, internal energy, leakage
   * - ``ti_dlhq_ppc_1``, ``ti_dfq_ppc_1``
     - ``sg13g2_dlhq_1``, ``sg13g2_dfrbp_1``
     - area, clock-to-Q and output slew of each edge, setup and hold of each data edge, data and clock pin capacitance, clock energy, clock cost per cycle, internal energy per cycle, leakage

Every figure is read from the Liberty files in the same way for the three libraries, and every interpolated figure is taken at an input slew of 0.1 ns and a load of 4 fF.

.. list-table::
   :header-rows: 1

   * - figure
     - reading
   * - clock-to-Q
     - the ``rising_edge`` arc from the clock pin to ``Q``, which for a latch is the arc from its enable
   * - setup and hold
     - those of the data pin of the ``ff`` or ``latch`` group against its clock, at 0.1 ns on both pins, for each data edge
   * - clock energy
     - the clock pin's ``rise_power`` plus ``fall_power`` with the data steady, the mean of data and stored value at 1 and at 0
   * - clock cost per cycle
     - the clock energy plus the energy that the clock's driver draws to charge the pin, ``nom_voltage`` squared times the clock pin's ``rise_capacitance`` (its ``capacitance`` where it has none)
   * - internal energy per cycle
     - one clock cycle in which the data and the outputs toggle, the mean of storing 1 and storing 0: the data edge while the clock is low, the rising clock edge, each output's edge in its group related to the clock, and the falling clock edge
   * - leakage
     - ``cell_leakage_power``, or with held pins the mean of the ``leakage_power`` groups at their levels

An energy is taken from the ``internal_power`` group whose ``when`` holds in the state in which its edge comes: the levels of the clock, the data, the held pins, ``IQ``, ``IQN`` and every output, without the pin whose edge it is. Where no conditional group holds, the group without a ``when`` is used. Two groups that hold, a ``when`` that names a pin the state does not fix, and a state in which no group holds and no group lacks a ``when`` each fail the report. In the internal energy per cycle the data edge comes with the old stored value, and the rising clock edge with the new data and the old stored value, so a group that depends on ``Q`` is read at the level that ``Q`` has when its edge comes.

``sg13g2_dfrbp_1`` is read as a plain D flip-flop with ``RESET_B`` high, the level at which its datasheet holds it. The kit's own Liberty must have its ``clear`` off at that level, the arc from ``RESET_B`` and its recovery, removal and pulse-width checks are left out, and its leakage is the mean of the ``leakage_power`` groups with ``RESET_B`` high. A cell with other inputs that its datasheet does not hold, and a ``leakage_power`` group whose ``when`` does not fix a held pin, fail the report. A pair whose cell, table or datasheet is missing fails it too.

For a kit cell with more than one output, a line under each table gives what each output's group related to the clock holds on a storing edge in the project's Liberty and in the kit's own. The internal energy per cycle adds the groups of every output, as a power tool does. The project's characterisation shares the edge between the outputs, while the kit's Liberty of ``sg13g2_dfrbp_1`` gives each of Q and Q_N about the whole edge, so its internal energy per cycle counts that edge about twice (design review K1).

``tests/test_compare.py`` checks one figure of each kind against a hand calculation from the tables of ``tests/cases/compare`` and of the kit's Liberty, the energy groups picked by the stored value in both orders, the mark just inside and just outside 10% on both sides, both corners of the report, and a missing cell, table, datasheet or ``ff`` group. ``tests/test_kit_second_simulation.py`` compares one figure of each kind in the committed report with a second simulation of ``sg13g2_inv_1`` and ``sg13g2_dfrbp_1`` at tt, written in the project's own decks in ``tests/cases/compare/second_simulation``.

Tests
-----

``tests/test_char.py`` checks the inverter's input capacitance against Cox W L from the kit's oxide thicknesses (between half and all of it, because each device is off for part of the swing), the internal energy at 0.5 fF and 32 fF (the difference must be below a tenth of half of ΔCV²), one internal energy against a hand calculation from given charges and currents, an output settled just inside and just outside its 0.1% limit, a slow output whose energy must not move with a longer window and a slower one that must fail, the slowest side state picked in both orders, a two-input cell end to end, and a missing or garbled netlist, function or ngspice output, each of which must fail with a clear error.
