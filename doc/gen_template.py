"""Write doc/template_table.rst from template/ti7.toml and the kit's DRC rule values."""

import tomllib
from pathlib import Path

from tilesieve import kit, template

OUTPUT = Path(__file__).resolve().parent / "template_table.rst"

REASONS = {
    "name": "Name of the row.",
    "kit": "The only kit that tilesieve checks.",
    "grid": "Equals the kit's grid. Every length of the row lies on it.",
    "row.height": "row.tracks times the Metal1 pitch.",
    "row.metal1_pitch": "Metal1 PITCH of the kit's technology LEF.",
    "row.tracks": "Metal1 pitches in one row, counting from rail to rail.",
    "site.name": "Site name written to the site LEF.",
    "site.width": "One Metal2 pitch, so that every cell side lies on a Metal2 track.",
    "site.class": "Core site for placement.",
    "site.symmetry": "Cells can be mirrored about the vertical axis.",
    "rails.layer": "VSS and VDD are Metal1 rails centred on the bottom and top edges and shared by flipped rows.",
    "rails.width": "At least M1.a and below the M1.e wide-line width. A Via1 pad (V1.a plus V1.c on each side) "
                   "on the outer tracks keeps M1.b from the rail.",
    "rails.power": "Label of the top rail, which T.rail requires on it.",
    "rails.ground": "Label of the bottom rail, which T.rail requires on it.",
    "tracks.metal1.pitch": "Equals row.metal1_pitch. Metal1 is HORIZONTAL with OFFSET 0 in the technology LEF.",
    "tracks.metal1.first": "The lowest track above the VSS rail.",
    "tracks.metal1.last": "The highest track below the VDD rail.",
    "tracks.metal2.pitch": "Metal2 PITCH of the technology LEF, where Metal2 is VERTICAL.",
    "tracks.metal2.offset": "Metal2 OFFSET of the technology LEF, which puts the tracks on site edges.",
    "tracks.metal3.pitch": "Metal3 PITCH of the technology LEF, where Metal3 is HORIZONTAL. The block's router "
                           "takes its tracks from here.",
    "tracks.metal3.offset": "Metal3 OFFSET of the technology LEF.",
    "tracks.metal4.pitch": "Metal4 PITCH of the technology LEF, where Metal4 is VERTICAL.",
    "tracks.metal4.offset": "Metal4 OFFSET of the technology LEF, on the site edges as Metal2.",
    "tracks.metal5.pitch": "Metal5 PITCH of the technology LEF, where Metal5 is HORIZONTAL.",
    "tracks.metal5.offset": "Metal5 OFFSET of the technology LEF.",
    "bands.nmos": "At least Act.a high. The bottom keeps the Activ edge margin, and a GatPoly endcap of Gat.c "
                  "below it keeps the GatPoly edge margin.",
    "bands.gate_contact": "Holds a Cont of Cnt.a and keeps Cnt.e from both Activ bands. The GatPoly pad, "
                          "Cnt.d beyond the Cont, then keeps Gat.d from both bands.",
    "bands.pmos": "At least Act.a high. The top leaves NW.c, pSD.i and pSD.c below the top edge of a cell "
                  "laid alone, and a GatPoly endcap of Gat.c above it keeps the GatPoly edge margin.",
    "wells.nwell_bottom": "NW.d above the NMOS band and NW.c below the PMOS band.",
    "wells.psd_bottom": "pSD.j above the NMOS band and pSD.i below the PMOS band.",
    "margins.side.Activ": "Half of Act.b.",
    "margins.side.GatPoly": "Half of Gat.b.",
    "margins.side.Metal1": "Half of M1.b.",
    "margins.side.Metal2": "Half of M2.b.",
    "margins.edge.Activ": "Half of Act.b.",
    "margins.edge.GatPoly": "Half of Gat.b.",
    "margins.edge.Cont": "Half of Cnt.b.",
    "margins.edge.Metal2": "Half of M2.b.",
    "edges.crossing": "The only layers that may cross the top and bottom edges.",
    "overhang.NWell": "NWell ends on the cell sides.",
    "overhang.pSD": "pSD ends on the cell sides.",
    "ties.cell": "Ties NWell to VDD and PWell to VSS, and is the end cap of every row.",
    "ties.nwell_tie_side": "NW.e from the sides of the tie cell.",
    "ties.reach": "Together with ties.across_rows, at most LU.a and LU.b.",
    "ties.across_rows": "Kept from LU.a and LU.b for the distance to a tie in the next row.",
    "outline.layer": "Covers the cell exactly. Read by the template deck and the LEF writer.",
    "pdn.metal3_width": "Width of the block's horizontal Metal3 straps, two Metal3 pitches.",
    "pdn.metal3_pitch": "Six rows, so a VDD and a VSS strap every six rows.",
    "pdn.metal3_offset": "Centre of the first strap above the core's lower edge. Each strap lies from 0.63 to "
                         "1.47 µm above a row's lower edge, clear of the via stacks that join the Metal1 rails to "
                         "the Metal4 straps, which pdngen cannot place under a strap of the other supply.",
    "pdn.metal4_width": "Width of the block's vertical Metal4 straps, two Metal4 pitches.",
    "pdn.metal4_pitch": "40 Metal4 pitches, so a VDD and a VSS strap every 19.2 µm.",
    "pdn.metal4_offset": "Centre of the first strap, ten Metal4 pitches from the core's left edge.",
}


def leaves(data: dict, prefix: str = "") -> list[tuple[str, object]]:
    rows = []
    for key, value in data.items():
        if isinstance(value, dict):
            rows += leaves(value, f"{prefix}{key}.")
        else:
            rows.append((f"{prefix}{key}", value))
    return rows


def shown(value) -> str:
    if isinstance(value, str):
        return f"``{value}``"
    if isinstance(value, list) and all(isinstance(v, str) for v in value):
        return ", ".join(f"``{v}``" for v in value)
    if isinstance(value, list):
        return f"{value[0]:g} to {value[1]:g}"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def list_table(title: str, header: tuple, rows: list[tuple], widths: str) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def render(path: Path | None = None, rules: dict | None = None) -> str:
    path = path or template.DEFAULT
    rules = rules if rules is not None else kit.rule_values()
    values = leaves(tomllib.loads(path.read_text()))
    keys = [key for key, _ in values]
    unexplained = [key for key in keys if key not in REASONS]
    stale = [key for key in REASONS if key not in keys]
    if unexplained or stale:
        raise SystemExit(f"gen_template.py: no reason for {unexplained}, reasons for absent keys {stale}")
    rule_nm = template.kit_rules(rules)

    lines = [
        f".. Generated by doc/gen_template.py from template/{path.name} and the kit's DRC rule values.",
        "   Run doc/gen_template.py again after changing either.",
        "",
    ]
    lines += list_table(f"Values of template/{path.name} (lengths in µm)", ("key", "value", "reason"),
                        [(f"``{key}``", shown(value), REASONS[key]) for key, value in values], "25 15 60")
    lines += list_table("Kit rules that the row depends on (µm)", ("rule", "kit key", "value"),
                        [(name, f"``{key}``", f"{rule_nm[name] / 1000:g}")
                         for name, key in template.KIT_RULES.items()], "30 30 40")
    return "\n".join(lines)


if __name__ == "__main__":
    OUTPUT.write_text(render())
