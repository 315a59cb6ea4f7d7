import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def listed(name):
    cells = []
    for line in (ROOT / "cells" / f"{name}.txt").read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            cells.append(line.split()[0])
    return cells


@pytest.mark.parametrize("name", ("pnp_array", "res_array", "cap_array", "mirror"))
def test_signoff_judges_every_listed_cell(name):
    configuration = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
    assert configuration["library"]["cells"] == listed(name)
