Decks
=====

The decks check what the kit's DRC and LVS decks do not. Each deck is a Python module run under klayout.db. It reads its limits from the row template or the datasheets and the kit's rule values from the kit's DRC rule file, writes its markers to a KLayout report database that opens in the marker browser, and adds its items to ``build/tilesieve/report.json``. A deck exits non-zero on any marker, on a missing, empty or garbled input, and on a rule that cannot be evaluated.

The template deck is built but for its rule T.margin, the side and edge margins of every layer, which stands on ``signoff/pending`` as ``library:rule:T.margin``. The netlist decks (N.clock_load, N.input_gates, N.matched) are not built yet and stand there too.

Template deck
-------------

The template deck (``tilesieve/decks/template.py``) checks that every cell fits the row template and abuts its neighbours. It reads a template file, a GDS file that holds the cells, a list of cell names and, when one is given, the GDS of a routed block. Each cell is read flat. Lengths are handled as whole nanometres, so a value exactly at its limit passes without round-off.

``tilesieve check`` with no arguments checks the ti library. It first checks the row template against the kit's rule values (doc/template.rst), then runs the deck with ``template/ti7.toml`` on every cell of the library in ``build/gds/ti.gds``, on every pair of cells, and on the routed block ``build/block/6_final.gds`` when it exists. Another library is checked by naming its template, its GDS and its cells:

.. code-block:: sh

   tilesieve check --template template/sg13g2_stdcell.toml \
       --gds $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
       --cells $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/doc/sg13g2_stdcell.celllist

``--cells`` takes cell names, or one file with one name a line (blank lines and lines starting with ``#`` are skipped). ``--rule`` runs only the rules named, ``--block`` names a routed block and ``--out`` the folder of the reports. ``make check-kit`` runs the deck on the kit's library as above, into ``build/tilesieve/kit``. ``make`` runs ``tilesieve check`` as its main job, and ``make test`` runs it as the stage ``decks`` after the routed block.

The deck prints one table with a row for each rule: its limit, the cells, pairs or blocks checked, the markers, the subjects that could not be evaluated, and the verdict (``PASS``, ``FAIL`` or ``ERROR``). A line follows for every finding, naming the rule, the subject and what was found, for example ``T.pin sg13g2_xor2_1: pin X has no access point (0 track crossings in the pin)``. A subject that cannot be evaluated, such as a cell without an outline, gives the words ``cannot be evaluated`` and the reason. The exit status is 0 only when every rule passes.

Rules
~~~~~

.. list-table:: Template deck rules
   :header-rows: 1
   :widths: 10 15 50 25

   * - rule
     - judged on
     - check
     - limits read
   * - T.height
     - each cell
     - The outline is one rectangle whose height equals the row height.
     - ``row.height``, ``outline.layer``
   * - T.site
     - each cell
     - The outline width is a whole number of sites, its left edge is a multiple of the site width, and its bottom edge a multiple of the row height.
     - ``site.width``, ``row.height``
   * - T.rail
     - each cell
     - Along the bottom edge (ground) and the top edge (power), the rail layer covers the whole rail of the template width centred on the edge, from side to side. At both sides, the rail's span on the side line is exactly the rail width, centred on the edge. Between the sides, the rail layer beyond the edge is exactly the outer half of the rail. The merged Metal1 that holds the rail carries a label of the rail's name and no label of another name, and every label of the rail's name lies on its rail.
     - ``rails.layer``, ``rails.width``, ``rails.power``, ``rails.ground``
   * - T.pin
     - each cell
     - Every signal pin on Metal1 has an access point: a crossing of a Metal1 track and a Metal2 track inside the pin's shape or on its edge, at which a Via1 fits. Tracks on the cell sides are left out, because a pad there lies half in the neighbour. A Via1 fits when its Metal1 pad (V1.a grown by V1.c1 along one axis and V1.c along the other, in either orientation) keeps M1.b from every Metal1 shape that does not touch the pin and forms no space or notch below M1.b with the pin's own Metal1, its Metal2 pad (grown by Metal2's two enclosures of Via1 from the kit's technology LEF, in either orientation) keeps Mn.b from every Metal2 shape of the cell, and the Via1 keeps V1.b from every Via1 of the cell. The pad is drawn by the router, so the pin itself need not enclose the Via1. The pin's Metal1 carries labels of the pin's name alone. Every Metal2 pin holds a Metal2 track inside the sides with half of Mn.a of pin on each side over its whole height.
     - ``tracks.metal1``, ``tracks.metal2``, ``rails.power``, ``rails.ground``
   * - T.well
     - each cell
     - NWell and pSD meet both cell sides exactly in the template's bands. Each overhangs both sides by at least the template's side overhang along each band. No layer but those of ``edges.crossing`` reaches beyond the top or bottom edge. The outline layer and texts are left out.
     - ``wells``, ``overhang``, ``edges.crossing``
   * - T.abut
     - every ordered pair of cells, a cell with itself included, each cell as drawn and mirrored about the y axis
     - The second cell's outline is placed against the first's right side. The merged NWell and pSD of both, within a window of three times the largest of these rules plus the side overhang on each side of the junction, keep NW.a and NW.b, and pSD.a and pSD.b. A width, space or notch marker of the pair that neither cell has alone is a marker of the pair, leaving out those on the window's own clipped edges. Flipped rows give the same merged layers mirrored, so they are not placed again. Junctions with the same geometry are judged once.
     - ``overhang`` (for the window), NW.a, NW.b, pSD.a, pSD.b
   * - T.tap
     - each cell in a row, and the routed block
     - Activ is split by implant. N+ in NWell and P+ outside NWell are ties where GatPoly does not cross them and a contact lies on them, and P+ in NWell (PMOS) and N+ outside it (NMOS) are transistors where GatPoly crosses them. Gated Activ of neither kind is a marker. Every point of a transistor lies within the tap reach, along the row, of a tie of its own well in the same row, and a PMOS within the NWell polygon that holds its tie. A tie that overlaps two rows serves both. A ti cell is placed between two ``ti_tap`` cells. The kit's cells carry their own ties along both edges and are checked alone. In the block the rows come from the outlines of the placed cells, and a block without a transistor cannot be evaluated.
     - ``ties.cell`` or ``ties.edges``, ``ties.reach``

The kit's Metal2 enclosures of Via1 are read from the ENCLOSURE ABOVE statement of the kit's technology LEF, because the kit's DRC rule file gives no Metal2 endcap value. Activ is split by implant in T.tap because the kit's cells butt their ties against transistor sources in one Activ shape.

The deck's limits for ti and for the kit's library are as follows (µm):

.. list-table:: Limits of the two templates
   :header-rows: 1
   :widths: 30 35 35

   * - key
     - ``template/ti7.toml``
     - ``template/sg13g2_stdcell.toml``
   * - row height and site
     - 2.94, 0.48
     - 3.78, 0.48 (CoreSite)
   * - rails
     - Metal1 0.26
     - Metal1 0.44
   * - Metal1 and Metal2 tracks
     - y = 0.42 k for k = 1 to 6, x = 0.48 i
     - y = 0.42 k for k = 1 to 8, x = 0.48 i
   * - NWell bands at the sides
     - 1.33 to 2.94
     - 1.75 to 4.17
   * - pSD bands at the sides
     - 1.33 to 2.94
     - −0.18 to 0.18 and 1.76 to 3.60
   * - least side overhang, NWell and pSD
     - 0 and 0
     - 0.24 and 0.03
   * - layers that cross the top and bottom edges
     - Metal1, NWell, pSD
     - Activ, Cont, Metal1, NWell, pSD
   * - ties and reach
     - ``ti_tap`` at both ends of the row, 15
     - in every cell, 15
   * - outline
     - prBoundary (189/0)
     - prBoundary.boundary (189/4)

A template of another library needs only the keys that the deck reads, and every length must be finite and lie on its grid. A well band given as ``wells.nwell_bottom`` runs from that height to the top edge, and ``[wells.sides]`` lists bands explicitly, which may reach beyond the edges. The kit's least pSD overhang is pSD.c1, the kit's least pSD enclosure, because the substrate tie of ``sg13g2_and2_2`` ends 0.03 µm beyond its right side. The kit's NWell overhangs its sides by 0.24 to 0.30 µm and its pSD by 0.03 to 0.30 µm.

Reports
~~~~~~~

``build/tilesieve/template.lyrdb`` holds one category for each rule, named after the rule, whose description states the limit (``T.height : cell outline height equals the row height, 2.94 um``). Each cell, pair (``A|B R0 MY``) or block with a finding is an item cell, and each finding and marker is an item, in µm. ``build/tilesieve/report.json`` holds, under ``decks.template``, the template and GDS read, each rule's verdict, description and counts, and an item for each cell and rule and for each pair or block with a finding. Other decks add their own keys to the same file.

Cases
~~~~~

``tests/cases/template/make_cases.py`` writes the deck's cases as GDS files at test time, and ``tests/test_template_deck.py`` runs each through the deck with only its own rule. ``python tests/cases/template/make_cases.py FOLDER`` writes them all and prints one line per case. Every case starts from one base cell drawn to ``template/ti7.toml`` (three sites, rails, wells, a pin with its Via1 landing at (0.96, 1.26), an NMOS and a PMOS) and changes one thing of it. Each limit has a case just inside and a case just outside, one grid step (5 nm) apart.

.. list-table:: Cases of the template deck
   :header-rows: 1
   :widths: 12 88

   * - rule
     - cases
   * - T.height
     - 2.94 µm passes, 2.945 and 2.935 µm fail.
   * - T.site
     - a width of 1.44 µm passes and 1.445 µm fails, and a left edge or bottom edge 5 nm off the grid fails.
   * - T.rail
     - a rail 5 nm too wide at either side line, 5 nm short of either side, or reaching 5 nm further beyond its edge, on both rails, fails. A missing label, swapped VDD and VSS, a label of another net on a rail, and a VDD label on a signal pin fail. A rail that runs 5 nm past a side passes, because Metal1 beyond a side is left to T.margin.
   * - T.pin
     - a pad exactly M1.b from other Metal1 (to the left, below and diagonally) passes and 5 nm closer fails. The R3 cases put the only crossing of a pin on the track at y = 0.42 µm with the template's rail width set to 0.26 and 0.27 µm (pass) and 0.28 µm (fail). The crossing on the pin's left, right or bottom edge passes and 5 nm outside fails. A pin 5 nm short of Via1's own enclosure passes, because the router's pad makes it up. Metal2 pads at Mn.b and Via1 at V1.b pass and 5 nm closer fail. Of two pins, one without an access point fails whichever is drawn or named first. A Metal2 pin centred on a track passes and 5 nm off fails. A pin whose only crossing lies on the cell side, a Metal2 pin on the side track, a U-shaped pin whose pad leaves a notch 5 nm below M1.b with its own arms, two pin names on one pin, and a label beside its pin shape fail.
   * - T.well
     - each band edge 5 nm off on the left side only and on the right side only fails, for NWell and pSD. With side overhangs in the template, an overhang of 0.24 and 0.30 µm passes and 0.235 µm fails on either side. GatPoly ending on an edge passes and 5 nm beyond fails, and a layer that the template lets cross passes.
   * - T.abut
     - a gap of exactly NW.b or pSD.b at the junction passes and 5 nm less fails. A cell whose well is short on one side only fails in some flips, and a pair of cells good alone fails in both orders. NWell wholly past a side, 0.58 µm from the neighbour's NWell, fails.
   * - T.tap
     - a transistor whose far point is exactly the reach from the nearest tie of its own well passes and 5 nm beyond fails, on either side, for NMOS and PMOS. Two transistors, one out of reach, fail in either order. An NMOS near only an NWell tie, a PMOS in an island of NWell without a tie, transistors with their implants swapped, and a tie cell without contacts fail. A routed block of two rows passes in reach and fails out of reach, and a block off the row grid or without transistors cannot be evaluated. With every cell carrying its own ties the same reach limits hold.
   * - input
     - a missing, empty, garbled or truncated GDS, a missing, empty or garbled template, a missing, garbled, non-finite or off-grid key, the kit name ``nokit``, a rail layer without pin and text purposes, a cell or tie cell that the GDS does not hold, an empty cell list and a missing block stop the run with one line. A cell without an outline, or with an outline that is not one rectangle, cannot be evaluated for any rule.

The first contract of the deck required the pin itself to enclose Via1 by V1.c and judged Metal1 beyond a side in T.rail. Both were changed before the deck was finished, the first because the kit's pins are narrower than a Via1 pad and the router draws the pad, the second because Metal1 beyond a side is the side margins' concern. The cases written to the first contract were changed to expect the second.

Results
~~~~~~~

On the ti library every rule passes on every cell, on the 256 ordered pairs in every flip and on the routed block. In the CI run of commit b3d764d (``.ci/run`` held to 6 cores) the stage ``decks`` took 0.26 s of wall time for the row template's check and the deck on 8 cells, 256 pairs and the block, about 10 ms a cell for the deck itself. ``make check-kit`` on the same commit took 1.9 s for the kit's 84 cells, about 22 ms a cell, of which 17 ms go to the 28,224 pairs of T.abut. It exits non-zero because of the pin misses below.

On the kit's ``sg13g2_stdcell``, every rule but T.pin passes on the 84 cells and the 28,224 ordered pairs in every flip. T.pin finds 14 Metal1 pins of 9 cells without a Via1 access point on a track crossing. The kit's cells are routed with vias placed off the tracks, so this is a rule of the ti row that these kit cells miss. The misses stand on ``signoff/pending`` as ``library:miss:kit_pin_access``, and ``tests/test_template_deck_kit.py`` allows exactly those. The rail of ``sg13g2_nor3_2`` runs 0.005 µm beyond its right side. T.rail leaves that to the side margins, which are ``library:rule:T.margin``.
