"""Write a small placed database for the tests of tilesieve.block.used, run by openroad's Python.

usage: openroad -python -exit make_odb.py TECH_LEF SITE_LEF CELL_LEF OUT.odb MASTER=COUNT ...
Each instance of the masters is placed in a row of its own from x = 0. One Metal2 wire of
10 um runs on the net w1, the die is 20 um by 30 um and the core 16 um by 24 um, so that
the figures that the reader gives can be worked out beside them.
"""

import sys

import odb

tech_lef, site_lef, cell_lef, out, *wanted = sys.argv[1:]
database = odb.dbDatabase.create()
odb.read_lef(database, tech_lef)
odb.read_lef(database, site_lef)
library = odb.read_lef(database, cell_lef)
chip = odb.dbChip.create(database, database.getTech())
block = odb.dbBlock.create(chip, "small")
unit = block.getDbUnitsPerMicron()
block.setDieArea(odb.Rect(0, 0, 20 * unit, 30 * unit))
block.setCoreArea(odb.Rect(2 * unit, 3 * unit, 18 * unit, 27 * unit))

row = 0
for entry in wanted:
    name, count = entry.split("=")
    master = database.findMaster(name)
    for index in range(int(count)):
        instance = odb.dbInst.create(block, master, f"{name}_{index}")
        instance.setLocation(0, row * 2940)
        instance.setPlacementStatus("PLACED")
        row += 1

net = odb.dbNet.create(block, "w1")
wire = odb.dbWire.create(net)
encoder = odb.dbWireEncoder()
encoder.begin(wire)
encoder.newPath(database.getTech().findLayer("Metal2"), "ROUTED")
encoder.addPoint(1 * unit, 1 * unit)
encoder.addPoint(1 * unit, 11 * unit)
encoder.end()
odb.write_db(database, out)
