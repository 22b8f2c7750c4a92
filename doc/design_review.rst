Design review
=============

The plan was tested against concrete failing cases in ten rounds. The first (R1 to R13) was made by reviewers that had no part in the plan, the second (S1 and S2) by reading the plan and the locked limits, and the third (P1 to P5) on the changes made for S1 and S2, again by a reviewer that had no part in them. The fourth (Q1 to Q12) was made on ``tilesieve try``, which judges layout candidates with signoff since the project's own runner of the kit's DRC deck was removed, by a reviewer that had no part in it, on real tries and on edited reports and datasheets. The fifth (C1 to C8) was made on the characteriser of the combinational cells, and the sixth (D1 to D7) on its latches and flip-flops, each by a reviewer that had no part in it, on ngspice runs of edited netlists and datasheets in a copy of the project. The seventh (L1 to L11) was made on the layouts of ti_dlhq_ppc_1 and ti_dfq_ppc_1 by a reviewer that had no part in them, on the kit's DRC decks over every pair of cells side by side and above each other, three blocks routed by OpenROAD, and ngspice runs of the extracted netlists. The eighth (K1 to K7) was made on the comparison with the kit, in which the kit's cells are characterised by the project's own characteriser, by a reviewer that had no part in it, on plain ngspice transients of the extracted ``sg13g2_dfrbp_1`` and ``sg13g2_dlhq_1`` and on edited datasheets in a copy of the project. The ninth (B1 to B10) was made on the routed test block by a reviewer that had no part in it, on clean runs of the flow in a copy of the project, databases edited with OpenROAD's odb module, and the flattened GDS. The tenth (V1 to V14) was made on the template deck by a reviewer that had no part in it, on cells drawn with klayout.db beside the ti cells and the kit's cells. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet stands on ``signoff/pending`` under the key given.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A PMOS reaching y = 2.64 µm in a cell laid alone has 0.30 µm of NWell above it, below NW.c (0.31).
     - blocks
     - The PMOS band ends at 2.63 µm. NW.c, pSD.c and pSD.i are recomputed at the top edge.
     - ``tests/test_template.py`` (band ending at 2.635 µm fails); signoff drc on every cell
   * - R2
     - A row cell at the end of a row has P+ Activ 0.11 µm from its side, too close to the end of NWell and pSD.
     - blocks
     - ``ti_tap`` is the tap and end cap of every row and keeps its NWell tie at least NW.e from its sides.
     - signoff drc (every cell between taps) and abutment; signoff routed, on a block whose every row ends in ``ti_tap`` (doc/block.rst)
   * - R3
     - A Via1 on the track at y = 0.42 µm leaves 0.175 µm to a 0.28 µm rail, below M1.b (0.18).
     - degrades
     - Rails are 0.26 µm wide (0.185 µm gap).
     - ``tests/test_template.py`` (via1.bottom, via1.top, a 0.28 µm rail fails); the T.pin cases ``pin_r3_rail_260`` and ``pin_r3_rail_270`` (pass) and ``pin_r3_rail_280`` (fail) of ``tests/cases/template/make_cases.py``
   * - R4
     - lclayout reads only M cards and takes a model starting with n as NMOS, so the schematic's X instances gave no transistors.
     - blocks
     - ``tilesieve.layout.netlist`` writes a separate lclayout netlist with models nmos and pmos and the device names kept.
     - ``tests/test_netlist.py`` (NMOS and PMOS counts of every lclayout cell)
   * - R5
     - With a 0.48 µm column no contact fits between gates, and lclayout draws its own wells, bare pSD and taps.
     - blocks
     - Columns of 0.72 µm and 0.96 µm are tried, and ``tilesieve.layout.fit`` redraws NWell and pSD, grows Metal1 to M1.d and refuses taps.
     - signoff drc and abutment (side by side, every pair of the row cells in every flip; above and below, each cell with itself and a sample of the others); every pair above and below is ``library:rule:T.margin``; ``tests/test_fit.py``; the datasheets record the verdict of each column tried with ``tilesieve try``
   * - R6
     - The block was routed before every cell existed, and timing-driven placement removes instantiated buffers.
     - blocks
     - Every row cell is laid out before the block, and block instances are dont_touch, but for CTS (B1).
     - ``make block`` runs after the layout, and ``block/gen_netlist.py`` refuses a row cell without its layout (``tests/test_block.py``); ``python -m tilesieve.block.used`` fails on a row cell missing from ``6_final.odb`` or an instance of the netlist lost (``tests/test_block.py``); signoff routed
   * - R7
     - Internal energy less ½CV² of the load reads 23 fJ too high against signoff's arcs check at 32 fF.
     - wrong result
     - ½CV² is subtracted on each output edge, from a supply energy that counts the mean of the charge entering at VDD and leaving at VSS.
     - ``tests/test_char.py`` (the inverter at 0.5 fF and 32 fF, and one edge against a worked calculation); signoff arcs energy items
   * - R8
     - A build that writes onto the committed views makes the rebuilt check compare a file with itself.
     - wrong result
     - Builds write to ``build/lef``, ``build/lib`` and ``build/verilog``, and ``tilesieve views`` copies them to ``lef/``, ``lib/`` and ``cells/CELL/CELL.v``. ``[[rebuilt]]`` compares all three kinds.
     - signoff rebuilt; signoff faults with ``tests/faults/stale_lef.patch`` (pin A moved one track in ``lef/ti.lef``), ``stale_liberty.patch`` (the inverter's area doubled in the typical Liberty) and ``stale_verilog.patch`` (the buffer's rise and fall delays exchanged)
   * - R9
     - Release 2 characterisation counted 38 minutes on 2 cores against a 15-minute line.
     - blocks
     - 5 × 5 delay tables, 3 × 3 constraint tables, 10 search steps in one process per point, stage times printed.
     - ``tools/stage`` prints every stage's wall and CPU time, the characterisation stage among them; ``tests/test_sequential.py`` (a search one step past ``MAX_STEPS`` refused, a window that does not bracket its boundary refused)
   * - R10
     - Monte Carlo with a setup search in each sample costs 100 to 170 minutes on 2 cores.
     - blocks
     - One capture bench per flip-flop and corner runs 300 samples in one process. The spread is a study outside CI.
     - ``library:study:capture``, ``library:study:mismatch_spread``
   * - R11
     - A mean of 0.99 over 300 samples passes a flip-flop whose true miss rate is 2% one time in seven.
     - wrong result
     - The row is at least 297 of 300, and the report gives the 95% lower bound.
     - ``library:study:capture``
   * - R12
     - A fault patch that adds devices makes lclayout reject the stored placement and stop.
     - blocks
     - Each such patch carries its placement change and remakes only its cell.
     - ``library:fault:inner_clock_inverter``
   * - R13
     - The template deck flags every kit cell, because the kit's NWell overhangs the sides and its ties cross the edges.
     - wrong result
     - Templates declare side overhangs and the layers that cross each edge.
     - ``tests/test_template_deck_kit.py`` (the template deck with ``template/sg13g2_stdcell.toml`` on the kit's 84 cells and 28,224 pairs, every rule passing but the 14 pins of ``library:miss:kit_pin_access``); ``make check-kit``

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A cell with Metal1 0.02 µm from its side, or GatPoly ending 0.05 µm from its bottom edge, passes every template rule, yet leaves 0.11 µm or 0.10 µm to a legal neighbour or to the flipped row.
     - wrong result
     - The template gives half-spacing margins from the top and bottom edges (``margins.edge``) as well as from the sides, and the rule T.margin checks both.
     - ``tests/test_template.py`` (edge margins 0.005 µm under half the spacing fail); T.margin is ``library:rule:T.margin``
   * - S2
     - A cell drawn by lclayout at two-site columns passes DRC, LVS and the template deck but misses its area goal (ti_inv_1 at 4 sites is 5.64 µm² against 4.24), so the goal stays open until after the block and Liberty are built on it.
     - degrades
     - A missed area goal is a reason to redraw the same cell with draw.py, and ``tilesieve layout`` prints each area beside its goal right after layout. ti_inv_1 is drawn at 3 sites (4.2336 µm²).
     - signoff goals; the goals of ti_dlhq_ppc_1 and ti_dfq_ppc_1 are pending with their cells

Third round: the changes for S1 and S2
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Every cell of the kit's library has Activ tie strips and rails crossing its sides, and Activ and Cont crossing its top and bottom edges, so margins with whole layers exempt flag the kit's own cells, and ti's rails break the Metal1 side margin.
     - blocks
     - Each template gives, for each layer that may cross an edge, the band within which it may cross (ti: Metal1 within 0.13 µm; the kit: Metal1 0.22, Activ 0.15, Cont 0.08 µm). T.margin measures outside those bands. With the bands, the kit's cells keep half of every spacing rule.
     - ``library:rule:T.margin``
   * - P2
     - NWell with a notch 0.68 µm wide along the top edge is clean alone, and stacked on its mirror about VDD leaves a hole of 0.40 µm against NW.b (0.62). T.well, T.abut and a layer-wide exemption all pass it.
     - wrong result
     - A layer that may cross an edge either crosses it or keeps half its spacing from it (NWell 0.31 µm, pSD 0.155 µm), and a gap along the edge is at least the spacing wide.
     - ``library:rule:T.margin``
   * - P3
     - A Metal1 tab below the VSS rail (y −0.20 to −0.13 µm) is clean alone, and 0.13 µm from the pad of a flipped ti_buf_1 below it (two M1.b markers in the kit's DRC).
     - wrong result
     - Metal1 may cross the top and bottom edges only within the rail, 0.13 µm from the edge.
     - ``library:rule:T.margin``
   * - P4
     - The kit's NWell overhangs its sides by 0.24 to 0.30 µm and its pSD by 0.065 to 0.30 µm, so an overhang checked as an exact value flags good kit cells.
     - wrong result
     - Side overhangs are least values, and T.abut judges the merged layers.
     - the T.well cases ``well_kit_*`` of ``tests/cases/template/make_cases.py`` (NWell overhangs of 0.24 and 0.30 µm pass, 0.235 µm fails on either side); the kit's cells, whose least pSD overhang is 0.03 µm (pSD.c1) in the tie band of ``sg13g2_and2_2``, not the 0.065 µm that the probe of P4 read from bounding boxes
   * - P5
     - If the fallback rule lets a later drive stand in for a cell that misses its area goal, the goal that names the _1 cell stays open.
     - degrades
     - The same cell is redrawn (``doc/layout.rst``, Area and the fallback to klayout.db).
     - ``library:cell:ti_dlhq_ppc_1``, ``library:cell:ti_dfq_ppc_1``

The third round found no fault in the choice of 0.72 µm columns for ti_inv_1 and ti_buf_1. Its cases on Cont and Via1 at the sides, GatPoly end caps of flipped rows, corner spacing between rows and the grid all passed. Note that ti_inv_1 is within one grid step of width of its goal, so it cannot grow. The next width, 4 sites, is 5.6448 µm².


Fourth round: judging layout candidates with signoff
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - A candidate whose own DRC fails gets no verdict, because signoff names a failing item after the cell and the rule (``ti_buf_1/Cnt.b``) and the reader looked for the cell's name alone.
     - blocks
     - An item belongs to the cell when its name is the cell's or starts with it and a slash.
     - ``tests/test_candidate.py`` (signoff's own report of the two-site ti_buf_1, in ``tests/fixtures/try/``)
   * - Q2
     - A failing item of another cell, or a failing abutment row whose first marker lies in another cell, is recorded as a failure of the candidate.
     - wrong result
     - Such an item makes the try an error, and nothing is recorded.
     - ``tests/test_candidate.py`` (the other cell's item first and last, and a cell whose name contains the candidate's)
   * - Q3
     - With Magic off PATH, lvs and pex items in error were recorded as a failing candidate.
     - wrong result
     - An item that signoff could not decide makes the try an error.
     - ``tests/test_candidate.py``
   * - Q4
     - lclayout killed by a signal was recorded as a candidate that was not built, with a path of the machine in the datasheet.
     - wrong result
     - Only lclayout's own refusal and the fit's are *not built*. A signal or a missing module is an error of the try, and the reason is recorded without the copy's path.
     - ``tests/test_candidate.py``
   * - Q5
     - A tap whose NWell tie no longer reaches VDD passes, because signoff judges a tap's ties only in the routed block, which a try leaves out.
     - wrong result
     - The library's tap and end cap get *open* at best, with the reason.
     - ``tests/test_candidate.py``; the ties themselves are judged by signoff routed
   * - Q6
     - The cover of R5 claimed every pair above and below, where signoff's abutment check places each cell above and below itself and a sample of the others. A Metal1 tab that clashes with one other cell across a rail is caught only if that pair is sampled.
     - degrades
     - R5 states what abutment covers. Every pair above and below comes from the template's edge margins, which T.margin will check on every cell.
     - ``library:rule:T.margin``
   * - Q7
     - An older entry without ``placer`` was not matched, so a second entry was appended beside the old verdict.
     - wrong result
     - A missing column or placer reads as the value in ``[layout]``, and the recorder writes it into the entry.
     - ``tests/test_candidate.py``
   * - Q8
     - A multi-line ``result`` string with a line that starts like a recorded key lost that line.
     - wrong result
     - The whole datasheet is read back and must equal the old one with only the entry's recorded keys changed, else it is left as it was.
     - ``tests/test_candidate.py``
   * - Q9
     - Two tries of one cell that record at once lost one entry, and some writes raised an uncaught error.
     - degrades
     - The cell's folder is locked from reading to replacing, and each write has its own scratch file.
     - ``tests/test_candidate.py`` (five records at once, which failed in each of three runs with the lock taken out)
   * - Q10
     - The kept ``result`` lines described the removed run of the kit's DRC deck on a cell alone.
     - degrades
     - The result lines give the reason for the choice (area, Cnt.b).
     - the datasheets of ti_inv_1 and ti_buf_1
   * - Q11
     - A cell not yet in the library's list could not be tried without changing ``signoff/ti.toml``, which also changes what ``make test`` judges.
     - degrades
     - The try adds the cell to the copy's list alone.
     - ``tests/test_candidate.py``
   * - Q12
     - A candidate whose own items are *n/a*, or that is missing from lef, passes.
     - wrong result
     - The candidate's own items must pass or fail, and it must be named by drc, lvs, pex and lef, and by original when it has devices.
     - ``tests/test_candidate.py``

The fourth round found no change to the working tree, the stored placements or the committed views after five tries, and no gap left by dropping the dry run of each fault patch, because a patch that no longer applies fails signoff's faults check.

Fifth round: the characteriser
------------------------------

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - An output behind 15 to 22 kΩ at ss and 32 fF passed the settle check at 0.14% to 0.85% off its rail, and its internal energy came out 0.2 to 1.1 fJ low, negative at 22 kΩ, because the supply current at the end of the window was still charging current and was subtracted as leakage.
     - wrong result
     - Leakage is taken from the operating points of the two static states, windows are 0.15 ns longer for each fF of load, and an output must end its window within 0.1% of its rail, else the run fails.
     - ``tests/test_char.py`` (15 kΩ within 3% of a window 5 ns longer, and 22 kΩ refused)
   * - C2
     - A device line without ``w`` and ``l`` was accepted, and ngspice took the model's default size, so the inverter's rise delay read 152 ps against 64.5 ps.
     - wrong result
     - Every device line must give ``w`` and ``l``.
     - ``tests/test_char.py``
   * - C3
     - A datasheet function that the netlist does not do (a NAND over a NOR netlist, a tie-high with the function 0, a function given for an input) was written into the Liberty.
     - wrong result
     - The operating point of every input state runs first and each output must lie within 10% of the rail that the function gives. A function may name only outputs, and a tie's function must be its constant.
     - ``tests/test_char.py``
   * - C4
     - A cell whose input switches two outputs carried the whole energy of that edge in each output's internal_power, about twice the true energy.
     - wrong result
     - Such a cell is refused with an error, since sharing the energy between outputs is not built. No cell of the plan's combinational slice has two outputs.
     - ``tests/test_char.py``
   * - C5
     - An output without a function stopped the run with a KeyError after every simulation.
     - degrades
     - Every output of a logic cell must have a function before any run starts.
     - ``tests/test_char.py``
   * - C6
     - A cell named twice raced in its own run folders and once left a Liberty with the cell twice.
     - degrades
     - A repeated cell name is refused before any run.
     - ``tests/test_char.py``
   * - C7
     - ``tilesieve char ti_inv_1 --corner ss`` rewrote the library's ss Liberty with one cell, and the Verilog models were rebuilt from a typical Liberty that the run had not written.
     - degrades
     - A run over a part of the library writes to ``build/char/partial`` and leaves ``build/lib`` and ``build/verilog`` alone, and the Verilog models are written only by a whole run.
     - ``tests/test_char.py``
   * - C8
     - ``reports/kit_compare.md`` named a commit that did not hold the characteriser.
     - cosmetic
     - The report is made again once the characteriser is committed, and names that commit.
     - ``reports/kit_compare.md``

The fifth round found the Liberty and Verilog files of the six cells of the first slice clean in OpenSTA, Yosys and Icarus Verilog. On a three-input cell with three side states for one input, the side state picked at the middle of the grid was the slowest at all 25 points at tt and ss. The comparison with the kit reproduced from the Liberty files with the same tables.

Sixth round: latches and flip-flops in the characteriser
--------------------------------------------------------

The cases were run on the latch and flip-flop written for the tests (``tests/cases/sequential``) at tt and ss, and on variants of their datasheets and netlists.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - D1
     - The flip-flop's data pin had no internal energy, although its data edges while the clock is low draw 11.7 fJ rise plus fall at tt, more than the clock pin's 4.3 fJ.
     - wrong result
     - The clock-to-Q runs give their data edges the clock's slew, and the data pin has an internal_power group with ``when : "!CLK"`` (``"!GATE"`` for a latch) over the slews.
     - ``tests/test_sequential.py``
   * - D2
     - A latch with Q and QN counted each data edge's energy once on each output, 16.1 fJ against 8.1 fJ.
     - wrong result
     - A latch with more than one output is refused, as a combinational input that switches two outputs is (C4).
     - ``tests/test_sequential.py``
   * - D3
     - Clock-to-Q runs stepped by up to 10 ps, which put the output slew 1.9 ps off at 0.5 fF, just inside signoff's 2 ps.
     - degrades
     - The longest step is a tenth of the ramp, at most 5 ps, as in the combinational decks.
     - ``tests/test_sequential.py``
   * - D4
     - The minimum pulse width was the narrowest pulse that stored, where clock-to-Q was 47% to 93% longer than with a wide pulse.
     - wrong result
     - A pulse must also keep the delay from its rising clock edge to the output within 1.1 times that of the widest pulse, for both stores. At 0.11 ns and tt, the test latch's high pulse went from 143 to 170 ps.
     - ``tests/test_sequential.py`` (the limit on delay gives a wider pulse than storing alone)
   * - D5
     - Setup and hold values within a few ps of zero are finer than the last bracket of a 10-step search over a window of up to 5.5 ns, so a value 30% short of them can still pass, which signoff's arcs check would fail.
     - degrades
     - Only the centre of each constraint table is searched over the whole window. Every other point starts from its neighbour's value, simulates both ends of its start bracket, widens to the window's end on the side where the bracket did not hold, and stops at a bracket of 1 ps or a thousandth of the longer ramp. On the test flip-flop the last brackets away from the centre fell from 1.5 to 5.4 ps to 0.8 to 1.8 ps. A start bracket that misses and must end on a window end can still end up to twice as wide as a full-window search, within a few ps of that end.
     - ``tests/test_sequential.py`` (searches from neighbours hold their start and end finer in fewer steps; a start bracket that does not hold is widened and finds the boundary; one step past ``MAX_STEPS`` refused)
   * - D6
     - Each constraint point runs 13 transients from the full window, and the flip-flop's 36 constraint processes are 330 of its 434 s of CPU at tt.
     - degrades
     - As for D5. The test flip-flop's constraint CPU at tt fell from 311 to 232 s and the test latch's from 194 to 146 s. The points of a table depend on each other, so the pool starts the longest chain of followers first.
     - ``tests/test_sequential.py`` (followers wait for their sources, longer chains first); the characterisation stage time printed by CI; ``library:budget:characterisation``
   * - D7
     - A falling-edge flip-flop, a low-transparent latch, an inverting output given as IQ or a latch given as a flip-flop fail with an ngspice measurement error rather than a statement of what is wrong.
     - cosmetic
     - One short transient drives clock and data through eleven edges before any arc and compares each output with the eight models (rising or falling flip-flop, high or low latch, following IQ or IQN). A datasheet that the netlist does not follow is refused with the model that it does follow.
     - ``tests/test_sequential.py`` (each of the four wrong datasheets stops before any arc; an output that follows no model is named)

The sixth round found OpenSTA reading the constraint tables as intended (``rise_constraint`` is the rising data edge, a latch's checks are ``setup_falling`` and ``hold_falling``, and a high pulse is ``rise_constraint`` of ``min_pulse_width``), the search writing the passing end, a capture 30% short of the flip-flop's setup failing, the latch's hold steep, and the leakage of a stored state equal to an operating point with node sets.

Seventh round: the latch and flip-flop layouts
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The flip-flop's CLK pin takes 7.4 fF rising and 6.9 fF falling, 2.5 times the 2.80 fF of sg13g2_dfrbp_1. Of the 3.27 fF of wiring on CLK, 1.26 fF couples to CN, which switches the other way and so counts twice. Most of it lies between the two Metal2 clock wires, which run 3.65 µm side by side 0.28 µm apart.
     - degrades
     - None in this drive. The wires' heights are those of the clock contacts, and the flip-flop has no spare site. A drive with the clock inverter between master and slave shortens both nets.
     - ``reports/kit_compare.md`` (clock pin capacitance); signoff arcs (pin capacitance against ngspice)
   * - L2
     - The DN and MB diffusions run on under the clock compartments, with drain areas of 0.140 and 0.247 µm² (NMOS) against 0.087 µm² for a compact drain. One rise and one fall of D with the clock low cost 14.19 fJ as drawn and 12.87 fJ with compact drains.
     - degrades
     - None in this drive. Breaking the Activ needs another contact column, and the flip-flop has no spare site.
     - ``library:study:energy``
   * - L3
     - The flip-flop's two Metal2 clock wires are obstructions across 9 of its 20 vertical Metal2 tracks.
     - degrades
     - None in this drive (as for L1). Three blocks of the reviewer, two placed by OpenROAD at 75% and 90% utilisation and one with a fixed placement of every flip, routed with no violation and every pin reached.
     - signoff routed
   * - L4
     - The flip-flop's CLK and D share the Metal2 track at x = 0.96 µm, at y = 1.26 and 1.68 µm. With the Via1 variants that take the end enclosure across the track, their Metal2 pads are 0.13 µm apart, below M2.b. In a routed block the router placed D's via at (0.96, 1.89).
     - note
     - D's pin reaches up to y = 1.90 µm so that its via fits above CLK's, and ``cells/ti_dfq_ppc_1/draw.py`` says so.
     - ``tests/test_stage_cells.py`` (every pin holds its access point); signoff routed
   * - L5
     - Most gate contacts of the two cells lie outside the template's gate-contact band (1.16 to 1.50 µm), and no rule checks the band. A stage of wider devices cannot keep Cnt.e at those heights.
     - note
     - Gate contacts keep Cnt.e from the drawn Activ, and ``tilesieve.layout.draw.poly_contact`` refuses one that does not, so a wider drive fails when drawn. ``doc/layout.rst`` states the rule. The row table of the plan still gives the band.
     - ``tests/test_stage_cells.py`` (Cnt.e from both rows, one grid step inside and outside)
   * - L6
     - The paper's circuits take both clock phases from clock buffers and treat PPCLA as an inverting latch. ti_dlhq_ppc_1 and ti_dfq_ppc_1 have a local clock inverter, and their Q follows D (an input inverter and an output inverter).
     - note
     - The datasheets state both differences, so that energies are compared with the paper's tables as different circuits.
     - the datasheets; ``library:study:energy``
   * - L7
     - At ss with 50 ps clock edges, CLK couples the slave's storage node 0.19 V below VSS (0.12 V at tt). The state holds.
     - note
     - None.
     - signoff arcs (setup, hold and pulse width at ss, each also 30% short)
   * - L8
     - The new drawing helpers and the stage had no tests.
     - note
     - Tests of each helper's limits, the stage's offsets and both cells' pins.
     - ``tests/test_stage_cells.py``
   * - L9
     - The datasheets' ``[[layout.tried]]`` entries hold the Python traceback of each failed lclayout run, with absolute paths, and a log path that lies in the try's copy of the project. The cause of a failed route, about 20 lines above, is not recorded.
     - cosmetic
     - A refused candidate is recorded by the error's first line and lclayout's cause: its first error, or, where that error only says that no layout was made, the warning before it (``Failed to route: reached maximum iterations (1000)``).
     - ``tests/test_candidate.py`` (a route failure, an unsatisfiable minimum-area step, a bare traceback, no output)
   * - L10
     - Found by signoff's abutment check when the flip-flop changed its sample of pairs above and below: two taps in rows that share a rail, offset by one or two sites, leave pSD strips that meet at a corner, below pSD.a and pSD.b.
     - blocks
     - ``ti_tap`` keeps a pSD bar of pSD.a along its top edge above its NWell tie.
     - ``tests/test_stage_cells.py`` (taps stacked at offsets of −2 to 2 sites); signoff abutment; the reviewer's DRC of 2,816 stacked pairs
   * - L11
     - Found on ``tilesieve try`` while the cells were tried: recording a verdict left the datasheet readable by its owner alone (mode 0600), because it is written through a scratch file. The SMT placer has no bound and took 52 to 56 minutes of CPU to place the flip-flop, and the command prints that a candidate was built and judged when it was not built.
     - cosmetic
     - A recorded datasheet keeps its mode. The placer's time and the message are not changed.
     - ``tests/test_candidate.py`` (a recorded datasheet keeps mode 0644)

The seventh round found both cells clean in the kit's main deck and in ``sg13g2_maximal.drc`` in every pair side by side (256 ordered pairs in every flip) and above each other (every cell pair, every site offset, rows sharing VDD or VSS), no race between master and slave at tt and ss with clock edges up to 1.2 ns (capture changes from new to old data 20 ps after CLK's 50% at tt and 40 ps at ss with 1.2 ns edges), CN trailing CLK by 56 to 359 ps with no effect on capture, the longest clock poly wire at about 135 Ω, and the clock gate counts of both extracted netlists equal to the datasheets'.

Eighth round: the comparison with the kit from one characteriser
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The kit's own Liberty of ``sg13g2_dfrbp_1`` gives each of the groups of Q and Q_N related to CLK about the whole storing clock edge (about 32 fJ each at tt, where a plain transient gives 27.8 fJ for the clock's rising edge and both outputs together), and its clock group on that edge 0 fJ. Its internal energy per cycle, which adds the groups of both outputs, reads 90.2 fJ against the project's 52.5 fJ (1.72 †), and the report did not say why.
     - degrades
     - The groups of every output are still added, as a power tool adds them, and a line under each table gives what each Liberty holds in each output's group on a storing edge, so that a Liberty that gives each output the whole edge can be told apart.
     - ``tests/test_compare.py`` (the share of each output against a hand calculation); ``reports/kit_compare.md``
   * - K2
     - ``tilesieve char --kit sg13g2_inv_1 --corner tt`` replaced the typical Liberty of the four kit cells with one of one cell, and the report then failed on the missing cells.
     - degrades
     - A run over a part of the kit cells writes to ``build/kit/char/partial``, as a part of the library does.
     - ``tests/test_kit_cells.py``
   * - K3
     - The second simulation of a kit cell and the rebuilt report were not there when the review was made.
     - blocks
     - Decks of the project's own for ``sg13g2_inv_1`` and ``sg13g2_dfrbp_1`` at tt, run on netlists that the test extracts itself, and the report made by ``make compare``.
     - ``tests/test_kit_second_simulation.py``; ``reports/kit_compare.md``
   * - K4
     - ``RESET_B = 1.0`` in ``[held]`` was taken, although the error of other levels says 0 or 1.
     - cosmetic
     - A level must be the integer 0 or 1.
     - ``tests/test_sequential.py``
   * - K5
     - With ``RESET_B`` held at 0 the refusal said only that the outputs follow no latch or flip-flop.
     - cosmetic
     - The refusal names the held pins and their levels.
     - ``tests/test_sequential.py``
   * - K6
     - The mark is relative, so a hold within a few ps of zero is marked on a difference below the searches' resolution (−5.6 against −5.0 ps), and so is any value against zero.
     - note
     - None. The mark is the 10% that the comparison sets, and both values are printed beside it.
     - ``tests/test_compare.py`` (the mark's cases)
   * - K7
     - A ti cell's datasheet could hold a pin too, and the library's Liberty would then give a reset flip-flop as a plain one, with a bare reset pin.
     - note
     - The library's run refuses ``[held]``. Only the run of the kit cells for the comparison takes it.
     - ``tests/test_kit_cells.py``

The eighth round found the project's Liberty of the kit cells within 1.5% of the reviewer's own transients in the three energies of the comparison (``sg13g2_dfrbp_1`` at tt: clock energy 21.49 against 21.44 fJ, clock cost per cycle 26.26 against 26.22 fJ, internal energy per cycle 52.54 against 52.88 fJ; ``sg13g2_dlhq_1``: 18.83 against 18.79, 23.02 against 22.98 and 36.91 against 37.47 fJ), no edge swapped, missed or counted twice in that Liberty, every malformed ``[held]`` table refused before any run, ``RESET_B`` held at 0 refused by the behaviour run, the group that a power tool would use picked for every edge of both kit cells, and the leakage of both Liberty files read only from the states with ``RESET_B`` high.

Ninth round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - With every instance dont_touch (R6), CTS stops with ODB-0370, because it must reconnect the clock inverter's input to its tree.
     - blocks
     - The marks are lifted for CTS alone and set again after it, with the new clock buffers joined to the supplies first. CTS's timing repair is skipped. CTS replaces the clock inverter ``inv_1_1`` by clones and adds clock buffers and a dummy load, all of the row's cells. The reviewer found every other instance of the netlist in ``6_final.odb`` under its name with its cell, and every instance marked at the end.
     - ``python -m tilesieve.block.used`` (B3); ``python -m tilesieve.block.simulate``
   * - B2
     - The template's tests read a technology LEF without Metal3 to Metal5, which the template now checks, so eight of them failed.
     - blocks
     - The tests' LEF has the five routing layers, with a case of a missing Metal4 and of a Metal3, Metal4 and Metal5 that disagrees.
     - ``tests/test_template.py``
   * - B3
     - Three buffers deleted from ``6_final.odb`` passed, because the three clock buffers of CTS made up the count of ``ti_buf_1``, and a missing buffer changes no logic.
     - wrong result
     - Every instance of the netlist must be in the block under its name with its cell, but an inverter or buffer on the clock port, which CTS may rebuild. The counts must still not fall.
     - ``tests/test_block.py`` (a lost buffer with a CTS buffer added, a changed cell, a lost instance through the command)
   * - B4
     - A block that failed ``tilesieve.block.used`` or ``tilesieve.block.simulate`` stayed in ``build/block``, where ``[routed]`` points.
     - degrades
     - Both checks run on the flow's results, and the block is copied only after both pass.
     - ``tests/test_block.py`` (order of the recipe)
   * - B5
     - ``make -n block-stages`` ran the whole flow, because a recipe line with ``$(MAKE)`` runs under ``-n`` and the flow's make was given no flags.
     - degrades
     - The flow is called as plain make.
     - ``tests/test_block.py`` (``make -n`` of the recipe)
   * - B6
     - A second inverter in the cell list (as ``ti_inv_4`` of release 2) was left out of the netlist, to be found only after the flow.
     - blocks
     - The places between stages take each inverter and buffer of the library in turn, and too few places are refused.
     - ``tests/test_block.py``
   * - B7
     - A correct block of 24 stages failed the simulation, which looked for the delay from d to q only below 32 cycles. Release 2 at 8 stages comes to about 40.
     - wrong result
     - The trace runs twice the netlist's instance count and 4 more cycles, at least 64.
     - ``tests/test_block.py`` (8, 2 and 24 stages against the worked delays 11, 2 and 35)
   * - B8
     - The block took a LEF and Liberty older than a cell's schematic.
     - degrades
     - The platform refuses a LEF or Liberty older than a file it is made from, by the rule of ``tilesieve views``.
     - ``tests/test_block.py``
   * - B9
     - A wrong ``FLOW_HOME`` or ``PDK_ROOT`` removed the last good block before it stopped.
     - cosmetic
     - The tools are checked first, then the platform and the netlist are written, and only then is the old block removed.
     - ``tests/test_block.py`` (order of the recipe)
   * - B10
     - ``doc/block.rst`` and the README's commands were missing, and the SDC's comment claimed slack at the slow corner, where the flow reads only the typical Liberty.
     - cosmetic
     - Written and reworded.
     - ``doc/block.rst``; ``README.md``

The ninth round found the platform sound where it was probed. Every row of the block starts and ends in ``ti_tap``. Taps stand 25.92 µm apart in a row and shift by half that in the next, and on the flattened GDS the farthest transistor lies 6.0 µm from a tie of its own well, or 12.4 µm counting only its own row, both within the 15 µm reach. ``check_power_grid`` found both supplies in one piece, and the Metal3 straps at least 0.5 µm from the via stacks on the rails. Every instance lies on the site and row grid in all four orientations, on tracks drawn from the die's origin. A cell GDS changed after routing failed signoff routed, and a clock with two more buffers of skew still simulated without a race.

Tenth round: the template deck
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A pin's Metal1 runs 0.21 µm past the right side onto the neighbour's pin, and an NWell box lies wholly past the right side, 0.58 µm from the neighbour's NWell. Both passed.
     - wrong result
     - T.abut keeps every width, space and notch marker of a pair that neither cell has alone, within a window of three times the largest well rule, so the stray NWell fails. Metal1 past a side is the side margins' concern.
     - case ``review_stray_nwell``; Metal1 past a side is ``library:rule:T.margin``
   * - V2
     - A pin whose only crossing lies on the cell side, and a Metal2 pin centred on the side track, passed, though their pads lie half in the neighbour.
     - wrong result
     - Tracks on the sides are left out of T.pin.
     - cases ``review_pin_on_side`` and ``review_metal2_pin_on_side``
   * - V3
     - NWell and pSD that meet the sides in their bands but stop 0.14 µm short of the top edge in the middle leave a 0.28 µm notch with the flipped row above. It passed.
     - wrong result
     - None in this deck. Rows above and below are the edge margins' concern (P2, Q6).
     - ``library:rule:T.margin``
   * - V4
     - NWell wholly below the bottom edge, over the NMOS of the flipped row below, passed, because a layer that may cross an edge may run any distance past it.
     - wrong result
     - None in this deck. The band within which a layer may cross an edge is T.margin's (P1 to P3).
     - ``library:rule:T.margin``
   * - V5
     - A PMOS in an island of NWell that holds no tie passed, because ties in the row's other NWell were counted.
     - wrong result
     - An NWell tie serves only the NWell polygon that holds it.
     - cases ``review_nwell_island`` (fail) and ``review_nwell_joined`` (pass)
   * - V6
     - A cell with its implants swapped passed T.tap, because its gated Activ was neither PMOS nor NMOS and so was not judged.
     - wrong result
     - Gated Activ that is P+ outside NWell or N+ in NWell is a marker.
     - case ``review_implants_swapped``
   * - V7
     - A block of abstract cells, as a failed GDS merge leaves them, passed T.tap with no transistor judged.
     - wrong result
     - A block without a transistor cannot be evaluated.
     - case ``review_block_without_transistors``
   * - V8
     - A rail layer without pin and text purposes, and a length of ``inf`` or ``nan``, ended in a traceback.
     - degrades
     - Rails are Metal1 or Metal2, and every length must be finite.
     - cases ``review_rails_on_nwell``, ``review_height_inf`` and ``review_grid_nan``
   * - V9
     - A template with only the keys of the deck's own table was refused for want of ``name``.
     - degrades
     - The deck no longer reads ``name``.
     - case ``input_template_without_name``
   * - V10
     - A cell list with a byte-order mark named a cell with the mark in it, a UTF-16 list gave a decoder message without the file, and a missing list file was taken for a cell name.
     - degrades
     - The list is read as UTF-8 with an optional mark, and a missing or undecodable list file is named.
     - ``tests/test_template_deck_kit.py``
   * - V11
     - A second pin's label, or a VDD label, on pin A passed T.pin and T.rail.
     - degrades
     - A pin's Metal1 must carry its own name alone, and every rail label must lie on its rail.
     - cases ``review_two_names`` and ``review_vdd_on_pin``
   * - V12
     - A pad whose corner forms a notch below M1.b with the pin's own Metal1 was taken for an access point.
     - wrong result
     - The pad merged with the pin's own Metal1 must form no new space or notch below M1.b. The reviewer's U-shaped pin also had a good crossing at x = 0.48 µm, so the cases narrow the U to one crossing.
     - cases ``review_u_pin_exact`` (pass) and ``review_u_pin_close`` (fail)
   * - V13
     - A tie cell whose ties hold no contact passed T.tap.
     - degrades
     - A tie must hold a contact.
     - case ``review_tie_without_contact``
   * - V14
     - A label on a pin's Metal1 beside its pin shape made the whole Metal1 the pin.
     - degrades
     - A label beside its pin shape names the pin shapes on the same Metal1.
     - case ``review_label_beside_pin_shape``

The tenth round found no false marker on the ti cells or the kit's cells. It found the kit's pin misses genuine by computing their pads apart from the deck, and T.rail, T.height, T.site and the pairs and flips of T.abut sound against every case tried. The cases of the round are in ``review_cases`` of ``tests/cases/template/make_cases.py``, and each failed on the deck of commit 19b8601, before the fixes of this round. A missing or garbled routed block now stops the run also when T.tap is not run, because the block is read first (case ``input_block_missing_other_rule``).

Faults found in use
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - F1
     - ti_dlhq_ppc_1 lost data at its Liberty's setup and pulse width with 32 fF on Q, which drove the feedback.
     - serious
     - Q comes from an output inverter of its own.
     - spec rows ``latch_setup_over_load``, ``latch_pulse_over_load``
   * - F2
     - ti_dlhq_ppc_1's falling-data setup was up to 8% short, because the search never closed the latch before the capture.
     - not serious
     - Each latch point is also searched after a closing edge, and the worse value is written.
     - spec row ``latch_setup_history``
   * - F3
     - The method named no load for the searches and gave pin capacitance over the ramp, where the characteriser integrates to the next edge.
     - not serious
     - Both tables name the 4 fF load and the window.
     - ``doc/characterisation.rst``
