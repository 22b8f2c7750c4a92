Layout
======

Each ti cell is generated from its schematic ``cells/CELL/CELL.sp``. Logic cells are placed and routed by lclayout 0.0.18 and then fitted to the row template. Taps, fills and ties are drawn with klayout.db by ``cells/CELL/draw.py``. The datasheet ``cells/CELL/CELL.toml`` names the generator of each cell in its ``[layout]`` table. ``tilesieve layout`` writes every cell to ``build/gds/CELL.gds``, the library to ``build/gds/ti.gds`` and the abstracts to ``build/lef/``. A build of some cells, or with another template (``--template``), is written to ``build/layout/partial/`` instead, so that extraction, characterisation and ``tilesieve views`` never take it for the library. The GDS and LEF files of a build carry the time at which it started, so a source changed while it ran is newer than they are. A build of the library is made in ``build/layout/new/`` first, and its technology files, GDS and LEF replace those in ``build/tech/``, ``build/gds/`` and ``build/lef/`` together once every cell is laid out, so a failed or interrupted build leaves the earlier ones as they were, with the new files and lclayout's logs in ``build/layout/new/``. Every cell's schematic is read before the cell is laid out, also for a cell that ``draw.py`` draws, so a schematic that cannot be read, or a device whose W or L is not above zero, stops the build. The technology file and each ``draw.py`` are compiled from their text on every build and never from a bytecode cache, which Python judges by whole seconds and file size.

lclayout flow
-------------

lclayout keeps only M cards and treats a model whose name starts with n as NMOS, so ``tilesieve.layout.netlist`` writes a separate netlist for it with the models ``nmos`` and ``pmos``. Each device keeps its schematic name with the X of the instance turned into the M of a MOS card, and lclayout drops that M (``XMN`` is placed as ``MN``). A device with ``ng`` greater than 1 becomes one card for each finger.

``tilesieve.layout.lctech`` writes the lclayout technology file from the template and the kit's rule values. lclayout puts one gate on each column and sets both transistor rows one offset from their own edge, which is 0.31 µm and places them in the template's bands. Two columns are offered.

.. list-table:: lclayout columns
   :header-rows: 1

   * - column
     - width (µm)
     - routing grid (µm)
     - note
   * - ``narrow``
     - 0.72
     - 0.24
     - the width is padded to whole sites, and pins are widened to a Metal2 track
   * - ``two_site``
     - 0.96
     - 0.48
     - every gate and Metal2 track lies on a site edge

Each candidate, a column or a placer, is judged by ``tilesieve try CELL --column COLUMN --placer PLACER``, which builds it with the rest of the library in a copy of the project under ``build/try/`` and runs ``signoff run signoff/ti.toml --only drawn`` there, and the datasheet's ``[[layout.tried]]`` records that verdict. The verdict is *pass*, *fail* with the failing items, *not built* with the reason when lclayout or the fit refuses the candidate, or *open* for the tap, whose ties signoff judges only in the routed block. A try that signoff cannot decide, or in which another cell fails, is an error and records nothing. The denser candidate that passes is kept. lclayout runs through ``tilesieve.layout.lcrun``, which rounds each channel width to a whole nanometre after lclayout has divided it by the database unit, and with ``PYTHONHASHSEED=0`` because its pin order follows Python's string hashing. Each placement is stored in ``cells/CELL/placement.json`` and reused, so a build only routes. ``tilesieve layout --place CELL`` runs the placer named in the datasheet and stores a new placement.

``tilesieve.layout.fit`` turns lclayout's output into a row cell. It maps lclayout's layers to the kit's, redraws NWell and pSD from the template's heights to the top edge across the full width, redraws the rails, and pads the width to whole sites. It refuses a cell with well taps or with Activ outside its band. Each signal pin is widened along a Metal1 track, and where needed down a column of its own metal, until it holds a Via1 landing (Via1 with the V1.c1 enclosure along the track and V1.c across it) where a Metal1 track crosses a Metal2 track, choosing the landing that adds the least metal while keeping M1.b from every other net and the Metal1 side margin. Metal1 shapes below M1.d are extended along one side, because lclayout's own minimum-area step reports its constraints as unsatisfiable. Each pin is then drawn on the pin purpose with one label at its landing, and lclayout's other labels are dropped.

Area and the fallback to klayout.db
-----------------------------------

``tilesieve layout`` prints each cell's width in sites and its area beside the area goal of the locked limits as soon as the cell is laid out, before any block or characterisation is built on it. A cell that lclayout cannot lay out so that it passes the kit's DRC and LVS and the row's rules, or whose area misses the goal that names it, is drawn by ``cells/CELL/draw.py`` with the helpers in ``tilesieve.layout.draw``. The same cell is redrawn, and a larger drive does not stand in for it. The datasheet records the fallback and its reason.

Cells of the first slice
------------------------

The figures below are those printed by ``tilesieve layout`` and measured by ``signoff run signoff/ti.toml`` on the build of the first slice.

.. list-table::
   :header-rows: 1

   * - cell
     - generator
     - sites
     - area (µm²)
     - area goal (µm²)
   * - ti_inv_1
     - lclayout, narrow column
     - 3
     - 4.2336
     - 4.24
   * - ti_buf_1
     - lclayout, narrow column, SMT placer
     - 5
     - 7.0560
     -
   * - ti_tiehi
     - klayout.db
     - 3
     - 4.2336
     -
   * - ti_tielo
     - klayout.db
     - 3
     - 4.2336
     -
   * - ti_tap
     - klayout.db
     - 3
     - 4.2336
     -
   * - ti_fill_1
     - klayout.db
     - 1
     - 1.4112
     -
   * - ti_dlhq_ppc_1
     - klayout.db
     - 12
     - 16.9344
     - 16.94
   * - ti_dfq_ppc_1
     - klayout.db
     - 20
     - 28.2240
     - 28.23

Latch and flip-flop
-------------------

ti_dlhq_ppc_1 and ti_dfq_ppc_1 are drawn gate by gate with klayout.db, because lclayout does not route them (their datasheets record each try). Every transistor is one unit finger at the rail side of its band, so the NMOS Activ runs from y = 0.30 to 0.60 µm and the PMOS Activ from 2.18 to 2.63 µm, and each row is one continuous Activ with shared diffusion contacts. Gate contacts lie anywhere between the rows where Cnt.e holds from that drawn Activ, which is wider than the template's gate-contact band. Between the rows there is room for four horizontal Metal1 wires, at y = 0.84, 1.26, 1.68 and 2.025 µm.

Both cells are built from one PowerPC 603 style stage, ``tilesieve.layout.stage``, which draws the transmission gate, the clocked feedback inverter and the inverter from the stage's input column c2 to its output column c6.

.. list-table:: Columns of a stage, from its input column
   :header-rows: 1

   * - column
     - offset (µm)
     - content
   * - c2
     - 0
     - input, Metal1 from the NMOS to the PMOS contact
   * - g2
     - 0.255
     - transmission gate: clock A on the NMOS, clock B on the PMOS
   * - k1
     - 0.34
     - contact of clock A's poly wire
   * - c3
     - 0.68
     - storage node
   * - g3
     - 0.935
     - feedback clock devices: clock B on the NMOS, clock A on the PMOS
   * - k2
     - 1.33
     - contact of clock A on the feedback PMOS's gate
   * - g4
     - 1.725
     - feedback data gate, driven by the stage's output
   * - c5
     - 2.08
     - VSS and VDD
   * - g5
     - 2.335
     - inverter gate, the storage node
   * - c6
     - 2.59
     - output

The two clocks reach the stage as poly wires under c2 from a compartment left of it: clock A at y = 0.83 µm and clock B at 1.31 µm. Because the feedback inverter takes them the other way round from the transmission gate, they cross between g2 and g3. Clock B runs on in poly under c3 to the feedback NMOS, and clock A goes up through the Metal1 jumper from k1 to k2 over c3. For that jumper to pass, c3 has no Metal1 from row to row: the storage node's NMOS drain reaches the inverter's gate at y = 0.84 µm and its PMOS drain at 2.025 µm, and the gate's poly joins the two.

In the latch, GATE is clock A and GN, from the local clock inverter, is clock B. The stage's output XB drives only the feedback gate, over a Metal1 wire at y = 1.26 µm. Q comes from an output inverter on its own Activ at the right edge (contacts at x = 4.91 and 5.42 µm, gate at 5.165 µm), whose gate is joined to the storage node by a poly wire at y = 1.26 µm from the stage's inverter gate under the output column. The load on Q is then outside the storage loop. The flip-flop's master takes CN as clock A and CLK as clock B. The master's output column is the slave's input column, and the slave takes CLK as clock A and CN as clock B. Both clocks cross the master on two horizontal Metal2 wires, at y = 0.83 µm (CN) and 1.31 µm (CLK), from the master's clock compartment to the slave's, where each comes down beside the other's contact and the two change order in Metal1. These wires are the flip-flop's only Metal2, and its LEF lists them as obstructions. The master's output climbs from y = 1.26 to 1.68 µm between the master's inverter gate and the slave's clock columns. The output inverter stands on its own Activ.

ti_tap keeps a pSD bar of pSD.a along its top edge above its NWell tie. Taps in rows above and below each other, flipped about the shared rail and at any site offset, then meet in one band of pSD. Without the bar, two taps offset by one or two sites left pSD strips that met at a corner, below pSD.a and pSD.b, which signoff's abutment check found once the flip-flop changed its sample of stacked pairs.
