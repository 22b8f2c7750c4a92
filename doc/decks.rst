Decks
=====

The decks check what the kit's DRC and LVS decks do not. Each deck is a Python module run under klayout.db. It reads its limits from the row template or the datasheets and the kit's rule values from the kit's DRC rule file, writes its markers to a KLayout report database that opens in the marker browser, and adds its items to ``build/tilesieve/report.json``. A deck exits non-zero on any marker, on a missing, empty or garbled input, and on a rule that cannot be evaluated.

The template deck is built. The netlist decks (N.clock_load, N.input_gates, N.matched) are not built yet and stand on ``signoff/pending``.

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
     - Along the bottom edge (ground) and the top edge (power), the rail layer covers the whole rail of the template width centred on the edge, from side to side. At both sides, the rail's span on the side line is exactly the rail width, centred on the edge. Between the sides, the rail layer beyond the edge is exactly the outer half of the rail. The merged Metal1 that holds the rail carries a label of the rail's name and no label of another name.
     - ``rails.layer``, ``rails.width``, ``rails.power``, ``rails.ground``
   * - T.pin
     - each cell
     - Every signal pin on Metal1 has an access point: a crossing of a Metal1 track and a Metal2 track inside the pin's shape or on its edge, at which a Via1 fits. A Via1 fits when its Metal1 pad (V1.a grown by V1.c1 along one axis and V1.c along the other, in either orientation) keeps M1.b from every Metal1 shape that does not touch the pin, its Metal2 pad (grown by Metal2's two enclosures of Via1 from the kit's technology LEF, in either orientation) keeps Mn.b from every Metal2 shape of the cell, and the Via1 keeps V1.b from every Via1 of the cell. Every Metal2 pin holds a Metal2 track with half of Mn.a of pin on each side over its whole height.
     - ``tracks.metal1``, ``tracks.metal2``, ``rails.power``, ``rails.ground``
   * - T.well
     - each cell
     - NWell and pSD meet both cell sides exactly in the template's bands. Each overhangs both sides by at least the template's side overhang along each band. No layer but those of ``edges.crossing`` reaches beyond the top or bottom edge. The outline layer and texts are left out.
     - ``wells``, ``overhang``, ``edges.crossing``
   * - T.abut
     - every ordered pair of cells, a cell with itself included, each cell as drawn and mirrored about the y axis
     - The second cell's outline is placed against the first's right side. The merged NWell and pSD of both keep NW.a and NW.b, and pSD.a and pSD.b, in every width, space and notch check whose marker meets the junction. Flipped rows give the same merged layers mirrored, so they are not placed again. Junctions with the same geometry are judged once.
     - ``overhang`` (for the window), NW.a, NW.b, pSD.a, pSD.b
   * - T.tap
     - each cell in a row, and the routed block
     - Activ is split by implant. N+ in NWell and P+ outside NWell are ties where GatPoly does not cross them, and P+ in NWell (PMOS) and N+ outside it (NMOS) are transistors where it does. Every point of a transistor lies within the tap reach, along the row, of a tie of its own well in the same row. A tie that overlaps two rows serves both. A ti cell is placed between two ``ti_tap`` cells. The kit's cells carry their own ties along both edges and are checked alone. In the block the rows come from the outlines of the placed cells.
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

A template of another library needs only the keys that the deck reads. A well band given as ``wells.nwell_bottom`` runs from that height to the top edge, and ``[wells.sides]`` lists bands explicitly, which may reach beyond the edges. The kit's least pSD overhang is pSD.c1, the kit's least pSD enclosure, because the substrate tie of ``sg13g2_and2_2`` ends 0.03 µm beyond its right side. The kit's NWell overhangs its sides by 0.24 to 0.30 µm and its pSD by 0.03 to 0.30 µm.

Reports
~~~~~~~

``build/tilesieve/template.lyrdb`` holds one category for each rule, named after the rule, whose description states the limit (``T.height : cell outline height equals the row height, 2.94 um``). Each cell, pair (``A|B R0 MY``) or block with a finding is an item cell, and each finding and marker is an item, in µm. ``build/tilesieve/report.json`` holds, under ``decks.template``, the template and GDS read, each rule's verdict, description and counts, and an item for each cell and rule and for each pair or block with a finding. Other decks add their own keys to the same file.

Results
~~~~~~~

On the ti library every rule passes on every cell, on the 256 ordered pairs in every flip and on the routed block.

On the kit's ``sg13g2_stdcell``, every rule but T.pin passes on the 84 cells and the 28,224 ordered pairs in every flip. T.pin finds 13 Metal1 pins of 9 cells without a Via1 access point on a track crossing. The kit's cells are routed with vias placed off the tracks, so this is a rule of the ti row that these kit cells miss. The misses stand on ``signoff/pending`` as ``library:miss:kit_pin_access``, and ``tests/test_template_deck_kit.py`` allows exactly those. The rail of ``sg13g2_nor3_2`` runs 0.005 µm beyond its right side. T.rail leaves that to the side margins, which are ``library:rule:T.margin``.
