#!/usr/bin/env python3
# A stand-in for the signoff command in tests of `tilesieve try`: it judges nothing and writes a report
# in which every library cell passes the drawn checks, or in which drc fails on the cell that
# TI_STUB_FAIL names.
import json
import os
import sys
import tomllib
from pathlib import Path

if sys.argv[1:] != ["run", "signoff/ti.toml", "--only", "drawn"]:
    sys.exit(f"signoff stub: unexpected arguments {sys.argv[1:]}")
cells = tomllib.loads(Path("signoff/ti.toml").read_text())["library"]["cells"]
failing = os.environ.get("TI_STUB_FAIL")


def items(suffix=""):
    return [{"name": cell + suffix, "status": "pass", "text": "stub"} for cell in cells]


checks = {name: {"status": "pass", "notes": [], "items": items()} for name in ("drc", "lvs", "pex", "original")}
checks["lef"] = {"status": "pass", "notes": [], "items": items("/size")}
checks["abutment"] = {"status": "pass", "notes": [], "items": [{"name": "rows", "status": "pass", "text": "stub"}]}
if failing:
    checks["drc"]["status"] = "fail"
    for item in checks["drc"]["items"]:
        if item["name"] == failing:
            item.update(status="fail", text="1 violation: M1.b")
report = Path("build/signoff/ti/report.json")
report.parent.mkdir(parents=True, exist_ok=True)
report.write_text(json.dumps({"version": "stub", "verdict": "PARTIAL", "checks": checks}))
print("SIGNOFF PARTIAL")
