import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENTRIES = sorted({(config.name, entry["patch"]) for config in (ROOT / "signoff").glob("*.toml") if not config.name.endswith(".limits.toml")
                  for entry in tomllib.loads(config.read_text()).get("fault", [])})


def test_the_configurations_name_every_planted_fault():
    assert {patch for _, patch in ENTRIES} == {f"tests/faults/{path.name}" for path in (ROOT / "tests" / "faults").glob("*.patch")}


# a patch that no longer applies stops its fault with a patch error in sign-off, long after the change that broke it
@pytest.mark.parametrize("config, patch", ENTRIES)
def test_every_planted_fault_applies_to_the_tree_as_it_stands(config, patch):
    found = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
    assert found.returncode == 0, f"{config}: {patch} does not apply: {found.stderr}"
