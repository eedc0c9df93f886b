import json
import shutil
from pathlib import Path

import pytest

from mostrain import characterise, cli
from mostrain import kit as kits

BUILD = Path(__file__).resolve().parent.parent / "build"
KIT = kits.load()
HOOK = "mulu0"


def copied(tmp_path, library, cell):
    """The parts of the build that a hook run alone reads, for one cell."""
    full = library.full(cell)
    parts = [Path("devices", "hooks.spice"), Path("tables", library.name, "nominal", "tt_025", f"{full}.json"),
             *(Path("netlists", library.name, hook, f"{full}.spice") for hook in ("nominal", HOOK))]
    for part in parts:
        assert (BUILD / part).is_file(), f"{BUILD / part} is missing; the flow tests read what the build wrote"
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(BUILD / part, tmp_path / part)


# A planted fault's rebuild runs only the entries that its check reads. On the clean tree it must give the full
# build's figures there, or a fault's catch would rest on a rebuild that differs from the build it stands for.
@pytest.mark.flow
@pytest.mark.parametrize("cell, check", [("inv_8", "audit"), ("xnor2_1", "labelled")])
def test_a_fault_rebuild_of_the_clean_tree_gives_the_full_builds_entries(tmp_path, cell, check):
    library = KIT.library("hdll")
    corner = kits.corners("hdll")["tt_025"]
    copied(tmp_path, library, cell)
    characterise.characterise(KIT, library, cell, [HOOK], corner, tmp_path, checks=False, entries=cli.chosen_entries(check))
    path = characterise.table_path(tmp_path, library, HOOK, corner, cell)
    rebuilt = json.loads(path.read_text())
    full = json.loads(characterise.table_path(BUILD, library, HOOK, corner, cell).read_text())
    assert rebuilt["partial"] == check

    compared = 0
    for alone, whole in zip(rebuilt["arcs"], full["arcs"], strict=True):
        assert alone["index"] == whole["index"]
        for edge in ("rise", "fall"):
            ran = [(i, j) for i, row in enumerate(alone[f"cell_{edge}"]) for j, value in enumerate(row) if value is not None]
            assert ran
            tables = [f"cell_{edge}", f"{edge}_transition"]
            for i, j in ran:
                compared += 1
                for name in tables:
                    assert alone[name][i][j] == pytest.approx(whole[name][i][j], rel=1e-4, abs=0), f"{name} at ({i}, {j})"
                assert alone[f"cell_{edge}_state"][i][j] == whole[f"cell_{edge}_state"][i][j]
                for net, table in whole[f"inner_{edge}"].items():
                    mine = alone[f"inner_{edge}"][net][i][j]
                    if table[i][j] is None:
                        assert mine is None, f"inner_{edge} {net} at ({i}, {j})"
                    else:
                        assert mine == pytest.approx(table[i][j], rel=1e-4, abs=0), f"inner_{edge} {net} at ({i}, {j})"
            wanted = cli.chosen_entries(check)[1](alone["index"][edge]["slews"], alone["index"][edge]["loads"])
            assert sorted(ran) == sorted(wanted)
    assert compared >= 2 * len(full["arcs"])
