# ============================================================================
# test_netrules.py  Netlist rules of the block subcircuits
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from netrules import breaches  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def test_every_block_keeps_the_rules():
    found = []
    for path in sorted((ROOT / "spice").glob("*.sp")):
        found += breaches(path.read_text(), path.name)
    assert found == []


def test_known_breaches_are_found():
    found = breaches((ROOT / "tests" / "cases" / "netrules_bad.sp").read_text(), "bad")
    text = "\n".join(found)
    assert "net mid has no cwire capacitor" in text
    assert "Mold is neither" in text
    assert "Rload does not scale with rscale" in text
    assert "Cload does not scale with cscale" in text
    assert "xhalf carries m=" in text
    assert "net y" not in text


def test_good_cell_passes():
    assert breaches((ROOT / "tests" / "cases" / "bench_cells_good.sp").read_text(), "good") == []


def test_unclosed_subcircuit():
    assert breaches(".subckt open a b\nNm a b 0 0 nmos_lvt l=20n nfin=1\n") != []
