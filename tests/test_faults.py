import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "ti.toml").read_text()).get("fault", [])


def test_every_patch_is_listed_as_a_fault():
    listed = {fault["patch"] for fault in FAULTS if "patch" in fault}
    assert listed == {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}


@pytest.mark.parametrize("fault", [f for f in FAULTS if "patch" in f], ids=lambda f: Path(f["patch"]).stem)
def test_patch_says_what_it_is_and_applies(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} no longer applies to the project:\n{done.stdout}{done.stderr}"
