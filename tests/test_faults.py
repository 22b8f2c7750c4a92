import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "ti.toml").read_text()).get("fault", [])


def test_every_patch_is_listed_as_a_fault():
    listed = {fault["patch"] for fault in FAULTS if "patch" in fault}
    assert listed == {str(path.relative_to(ROOT)) for path in (ROOT / "tests" / "faults").glob("*.patch")}


# signoff's faults check applies each patch to a copy on every run
@pytest.mark.parametrize("fault", [f for f in FAULTS if "patch" in f], ids=lambda f: Path(f["patch"]).stem)
def test_patch_says_that_it_is_a_deliberate_test_bug(fault):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().splitlines()[0]
