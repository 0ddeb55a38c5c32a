# ============================================================================
# test_netrules.py  Netlist rules of the block subcircuits
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import netrules  # noqa: E402
from netrules import breaches, deck_breaches, spice_number  # noqa: E402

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


def test_every_device_at_the_one_gate_length():
    found = breaches((ROOT / "tests" / "cases" / "netrules_length_bad.sp").read_text(), "bad")
    text = "\n".join(found)
    assert "Nlong has l=40n" in text
    assert "Nload has l=320n" in text
    assert "Nnone has no l=" in text
    assert "Nexpr has l={2*10n}" in text
    assert "Nnear has l=21n" in text
    assert "Nplain" not in text
    assert "Nsci" not in text
    assert len(found) == 5


def test_length_rule_reads_spice_numbers():
    assert spice_number("20n") == 20e-9
    assert spice_number("2e-8") == 2e-8
    assert spice_number("0.02u") == 0.02e-6
    assert spice_number("20meg") == 20e6
    assert spice_number("{l}") is None
    assert spice_number("twenty") is None


def test_every_device_carries_its_junctions():
    found = breaches((ROOT / "tests" / "cases" / "netrules_junction_bad.sp").read_text(), "bad")
    text = "\n".join(found)
    assert "Nbare has no asej, adej, psej, pdej" in text
    assert "Nhalf has no psej, pdej" in text
    assert "Ndouble has asej=3.672e-15 psej=190n" in text
    assert "Nmixed has asej=9.18e-16 psej=190n" in text
    assert "Nexpr has asej or psej that is not a plain number" in text
    for good in ("Nend", "Nshared", "Nlower"):
        assert good not in text
    assert len(found) == 5


def test_junction_geometry_per_fin():
    end_area, end_perimeter = netrules.END_JUNCTION
    shared_area, shared_perimeter = netrules.SHARED_JUNCTION
    assert abs(end_area - 9.18e-16) < 1e-19
    assert abs(end_perimeter - 95e-9) < 1e-12
    assert abs(shared_area - 4.59e-16) < 1e-19
    assert abs(shared_perimeter - 34e-9) < 1e-12


def test_bench_decks_carry_junctions():
    found = []
    for path in sorted((ROOT / "benches" / "decks").glob("*.sp")):
        found += deck_breaches(path.read_text(), path.name)
    assert found == []


def test_deck_without_junctions_fails():
    deck = "title\nNdrv out in vdd vdd pmos_lvt l=20n nfin=1\nNok out in 0 0 nmos_lvt l=20n nfin=1 " \
           "asej=9.18e-16 adej=9.18e-16 psej=95n pdej=95n\n"
    found = deck_breaches(deck, "deck")
    assert found == ["deck: Ndrv has no asej, adej, psej, pdej"]
