"""Runs lclayout's command line with whole-nm channel widths."""

import sys

from lclayout import standalone


def _load_netlist_rounded(original):
    # lclayout divides W by db_unit in floating point and truncates later,
    # so a 0.90 µm PMOS is drawn 0.899 µm tall and off the grid
    def load(self, netlist_path, cell_name):
        original(self, netlist_path, cell_name)
        for transistor in self._transistors_abstract:
            transistor.channel_width = round(transistor.channel_width)
    return load


def main(argv=None):
    standalone.LcLayout._01_load_netlist = _load_netlist_rounded(standalone.LcLayout._01_load_netlist)
    sys.argv = ["lclayout"] + list(sys.argv[1:] if argv is None else argv)
    return standalone.main()


if __name__ == "__main__":
    sys.exit(main())
