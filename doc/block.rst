Test block
==========

The test block is a small digital block of ti cells, placed and routed by OpenROAD-flow-scripts (ORFS) on a platform written from the row template. It shows that the row cells, as they are drawn now, abut, take their taps and fillers, are reached by the router and pass the kit's DRC and LVS inside a block. signoff's routed check judges it (``[routed]`` in ``signoff/ti.toml``), and ``make test`` builds it after the layout and the characterisation.

Netlist
-------

``block/gen_netlist.py`` writes ``build/block/ti_block.v`` from the cell list of ``signoff/ti.toml`` and the datasheets. It refuses a row cell without its layout in ``build/gds``, and a cell that fits none of the parts below, so that no row cell is left out unseen.

.. list-table:: Parts of the block
   :header-rows: 1

   * - part
     - cells (datasheet)
     - use
   * - sequential
     - a ``[state]`` table (``ti_dlhq_ppc_1``, ``ti_dfq_ppc_1``)
     - a chain of 8 instances of each cell, the chains in series from port ``d`` to port ``q``
   * - inverter, buffer
     - one input, function ``!A`` or ``A`` (``ti_inv_1``, ``ti_buf_1``)
     - an inverter and a buffer after every stage, and the clock's inverse for every second latch
   * - ties
     - kind ``tiehi`` and ``tielo``
     - each drives the D input of one more flip-flop, whose output is a port of its own (``q_tiehi``, ``q_tielo``)
   * - tap, filler
     - kind ``tap`` and ``fill``
     - placed by the flow, not instantiated

Latches alternate between ``clk`` and its inverse, so a pair of them moves a bit by one cycle. The block has one clock port, ``clk``, and 53 instances.

Platform
--------

``python -m tilesieve.block.platform`` writes ``build/platform/ti`` on every run. Nothing of the kit or of ORFS is copied or committed.

.. list-table:: What the platform reads
   :header-rows: 1

   * - item
     - source
   * - technology LEF
     - the kit's ``sg13g2_tech.lef`` under ``$PDK_ROOT``
   * - KLayout layer files, RC values
     - ORFS's ihp-sg13g2 platform under ``$FLOW_HOME`` (``sg13g2.lyt`` and its layer map, ``setRC.tcl``, ``rcx_patterns.rules``)
   * - site, tracks
     - ``TiSite`` and the Metal1 to Metal5 tracks of ``template/ti7.toml``, from the die's origin
   * - power grid
     - Metal1 followpins of the rail width, Metal4 and Metal3 straps of the template's ``[pdn]`` table
   * - taps
     - ``ti_tap`` as tap and end cap of every row, every ``ties.reach`` less the tap's width (13.56 µm)
   * - cells
     - ``build/lef``, the typical Liberty in ``build/lib`` and ``build/gds/CELL.gds``, with ``ti_fill_1`` as filler and ``ti_tiehi`` and ``ti_tielo`` as ties

OpenROAD's tapcell puts the taps of a row about two distances apart and shifts them by half that in the next row, so every transistor lies within about one distance of a tap of its own row. In the block of commit 08cedc6 the taps of a row stood 25.92 µm apart, and on its flattened GDS the farthest transistor lay 12.4 µm from a tie of its own row (design review, ninth round). The Metal3 straps lie inside rows, from 0.63 to 1.47 µm above a row's lower edge, because pdngen cannot place the via stack from a Metal1 rail to a Metal4 strap under a strap of the other supply.

Flow
----

``make block`` lays out, extracts and characterises the library first. ``make block-stages`` then writes the platform and the netlist, which refuse missing inputs and a LEF or Liberty older than a file it is made from, removes the block of an earlier run, runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk`` in ``build/block/flow`` through ``python -m tilesieve.block.flow``, runs ``tilesieve.block.used`` and ``tilesieve.block.simulate`` (below) on the flow's results, and only then copies ``6_final.odb``, ``6_final.gds`` and ``6_final.v`` to ``build/block``, where ``[routed]`` points. A failed run therefore leaves no block there. ``tilesieve.block.flow`` writes the flow's output to ``build/block/flow/flow.log`` and prints each step of the flow as it starts. It gives ORFS the ``openroad``, ``yosys`` and ``klayout`` found on ``PATH``, and runs the flow in a session of its own, which it stops as a whole on SIGTERM or SIGINT. A failed flow prints the last 40 lines of the log. The netlist is given to ORFS as ``SYNTH_NETLIST_FILES``, so Yosys starts but only copies it. The core is sized for 40% utilisation before taps and CTS, with a placement density of 0.55, and ``block/constraint.sdc`` sets one clock of 2 ns at the typical corner.

ORFS's timing-driven placement and repairs remove or resize instantiated buffers, so ``block/dont_touch.tcl`` marks every instance dont_touch before the floorplan. ``global_connect`` skips an instance marked so, and the hook therefore joins the supplies first. CTS must reconnect every sink of a clock net and refuses a dont_touch instance, so ``block/cts_open.tcl`` lifts the marks for CTS alone and ``block/cts_keep.tcl`` joins the new clock buffers to the supplies and sets the marks again. The timing repair inside CTS is skipped. CTS replaces the netlist's clock inverter by clones next to its latches and adds clock buffers, both of the row's own cells. The block's timing, antennas and metal density are not judged, and signoff says so in a note of its routed check.

Checks
------

.. list-table:: Checks of the block
   :header-rows: 1

   * - check
     - passes when
   * - signoff routed
     - the block uses every row cell as now drawn, and its GDS passes the kit's DRC and LVS
   * - ``python -m tilesieve.block.used``
     - every row cell is in ``6_final.odb`` and no other cell is, every instance of the netlist is there under its name with its cell but an inverter or buffer on the clock port, and no cell has fewer instances than the netlist gives it
   * - ``python -m tilesieve.block.simulate``
     - in Icarus Verilog with the cells' models, ``q`` repeats ``d`` after one fixed number of cycles, ``q_tiehi`` is 1 and ``q_tielo`` 0, and the routed netlist ``6_final.v`` gives the same trace as the generated one

The clock inverter and buffers on ``clk`` are exempt from the name rule because CTS may replace them by a tree of its own, and the count rule still fails a cell of which fewer instances remain. The trace runs for twice the netlist's instances and 4 more cycles, at least 64, so that the delay from ``d`` to ``q``, at most a cycle an instance, falls in its first half, and the delay must be the only one that fits the second half. ``tilesieve.block.used`` gives the utilisation as the area of the placed cells but the fillers over the core area, which agrees with the design area that ORFS reports. It gives the wire length as the length of every signal net's routed wire in the database, which runs about 2% above the total that the detailed router prints.

Figures
-------

.. list-table:: The block in the CI run of commit 43f5f32 (``.ci/run`` in a fresh clone, 8 cores)
   :header-rows: 1

   * - figure
     - value
   * - die, core
     - 47.485 µm by 47.485 µm, core 38.88 µm by 35.28 µm in 12 rows
   * - instances
     - 496: the netlist's 53 less its clock inverter, 4 clones of it, 3 clock buffers and a dummy load of CTS, 38 taps and 398 fillers
   * - utilisation
     - 810.0 µm² of cells but fillers, 59.1% of the core
   * - signal wire
     - 459 µm in the database, 446 µm by the detailed router's count, on Metal2 to Metal4
   * - verdict
     - signoff routed passed its 10 items (DRC, LVS and every row cell as now drawn); the simulations agreed over 110 cycles with a delay of 11 cycles from ``d`` to ``q``
   * - stage time
     - 42 s of wall time and 51 s of CPU time, for the netlist, platform, flow and both checks
