# ============================================================================
# test_bench.py  Tests of the loop bench's own checks
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import bench_common  # noqa: E402
import model_fit  # noqa: E402
from bench_common import BenchError, check_transistor_netlist, render, split_subcircuits  # noqa: E402
from ring import voltage_for  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_split_subcircuits():
    blocks = split_subcircuits((CASES / "bench_cells_good.sp").read_text())
    assert sorted(blocks) == ["inv", "pair"]
    assert blocks["inv"].rstrip().endswith(".ends inv")


def test_transistor_netlist_passes():
    check_transistor_netlist((CASES / "bench_cells_good.sp").read_text(), ["inv", "pair"])


@pytest.mark.parametrize("line", ["Bx y 0 v = 0.3", "Vsrc a 0 0.7", "Gamp a 0 b 0 1m", "aadc [a] [b] adc"])
def test_transistor_netlist_refuses_ideal(line):
    text = (CASES / "bench_cells_good.sp").read_text().replace("Cy y vss {cwire}", line)
    with pytest.raises(BenchError):
        check_transistor_netlist(text, ["inv", "pair"])


def test_transistor_netlist_missing_cell():
    with pytest.raises(BenchError):
        check_transistor_netlist((CASES / "bench_cells_good.sp").read_text(), ["inv", "pair", "vco_stage"])


def test_render_sets_marked_parameters():
    text = render("loop.sp", {"tstop": "450000.00p", "tmax": "3p", "preset": "0.38400"})
    assert ".param tstop=450000.00p" in text and ".param tmax=3p" in text and ".param preset=0.38400" in text


def test_render_refuses_unknown_or_missing():
    with pytest.raises(BenchError):
        render("loop.sp", {"tstop": "20n"})
    with pytest.raises(BenchError):
        render("vco_tune.sp", {"b4": 1, "b3": 0, "b2": 0, "b1": 0, "b0": 0, "vtune": 0.3, "bogus": 1})


def test_voltage_for_falling_curve():
    voltages = [0.20, 0.25, 0.30, 0.35]
    frequencies = [4.6, 4.4, 4.2, 4.0]
    assert voltage_for(voltages, frequencies, 4.3) == pytest.approx(0.275)
    assert voltage_for(list(reversed(voltages)), list(reversed(frequencies)), 4.3) == pytest.approx(0.275)


def test_voltage_for_outside_curve():
    with pytest.raises(BenchError):
        voltage_for([0.2, 0.3], [4.2, 4.1], 4.0)


@pytest.mark.parametrize("value, expected", [("1", "1"), ("3", "3"), (None, "2")])
def test_worker_count_from_environment(value, expected):
    environment = {"PATH": "/usr/bin:/bin"} | ({"BENCH_WORKERS": value} if value else {})
    result = subprocess.run([sys.executable, "-c", "import bench_common; print(bench_common.WORKERS)"],
                            cwd=BENCHES, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected


@pytest.mark.parametrize("value", ["0", "two", ""])
def test_worker_count_refuses_bad_values(value):
    result = subprocess.run([sys.executable, "-c", "import bench_common"], cwd=BENCHES,
                            env={"PATH": "/usr/bin:/bin", "BENCH_WORKERS": value}, capture_output=True, text=True)
    assert result.returncode != 0


# ----------------------------------------------------------------------------
# Corner with fewer cells
# ----------------------------------------------------------------------------
TRIM_CELLS = ["bias", "vco_stage", "d2s", "cp", "filter"]


def signoff_corner(monkeypatch, tmp_path, cells, corner_cells=TRIM_CELLS, tops=("vco",)):
    from types import SimpleNamespace

    from bench_common import Corner

    spice = BENCHES.parent / "spice"
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text("\n".join((spice / f"{cell}.sp").read_text() for cell in cells))
    for name, value in {"SIGNOFF_DIR": tmp_path / "work", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_VDD": "0.7"}.items():
        monkeypatch.setenv(name, str(value))
    args = SimpleNamespace(stand_in=None, max_step=None)
    return Corner(args, corner_cells, list(tops))


def test_corner_takes_the_trim_cells_and_the_ring(monkeypatch, tmp_path):
    corner = signoff_corner(monkeypatch, tmp_path, TRIM_CELLS)
    assert sorted(split_subcircuits(corner.top)) == ["vco"]
    assert sorted(split_subcircuits(corner.cells)) == sorted(TRIM_CELLS)


def test_corner_without_a_trim_cell_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="cp"):
        signoff_corner(monkeypatch, tmp_path, [cell for cell in TRIM_CELLS if cell != "cp"])


def test_settled_vbn_runs_once_for_parallel_folders(tmp_path, monkeypatch):
    import threading
    import time

    calls = []

    def slow_point(self):
        calls.append(1)
        time.sleep(0.05)
        return 0.39

    monkeypatch.setattr(bench_common.Corner, "_settled_vbn", slow_point)
    corner = object.__new__(bench_common.Corner)
    corner.vbn_start = None
    corner._bias_lock = threading.Lock()
    texts = []
    threads = [threading.Thread(target=lambda: texts.append(corner.bias_spice())) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert calls == [1]
    assert texts == [".param vbn_start=0.390000\n"] * 4


def test_folder_without_the_bias_cell_writes_no_bias_file(tmp_path, monkeypatch):
    def no_point(self):
        raise AssertionError("a bench without the bias cell ran its operating point")

    monkeypatch.setattr(bench_common.Corner, "_settled_vbn", no_point)
    corner = signoff_corner(monkeypatch, tmp_path, ["clock_gate"], corner_cells=["clock_gate"], tops=())
    folder = corner.folder("gate_run")
    assert (folder / "cells.spice").exists()
    assert not (folder / "bias.spice").exists()


def test_folder_with_the_bias_cell_writes_its_vbn(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_common.Corner, "_settled_vbn", lambda self: 0.41)
    corner = signoff_corner(monkeypatch, tmp_path, TRIM_CELLS)
    folder = corner.folder("trim_run")
    assert (folder / "bias.spice").read_text() == ".param vbn_start=0.410000\n"


# ----------------------------------------------------------------------------
# Locked corner conditions
# ----------------------------------------------------------------------------
TT_HEADER = """* tt
.include /pdk/models/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param sigma_vt_fin=0.01
"""


def test_locked_corner_as_locked():
    assert model_fit.at_locked_corner(TT_HEADER, "tt")


@pytest.mark.parametrize("old, new", [
    ("cwire=1.5e-16", "cwire=3e-16"),
    ("rscale=1.0", "rscale=1.2"),
    (".temp 25", ".temp -40"),
    ("vdd=0.7", "vdd=0.665"),
])
def test_locked_corner_changed(old, new):
    assert not model_fit.at_locked_corner(TT_HEADER.replace(old, new), "tt")


@pytest.mark.parametrize("old, new", [
    (".temp 25\n", ""),
    ("cwire=1.5e-16", "cwire"),
    ("vdd=0.7", "vdd=high"),
])
def test_locked_corner_garbled_header_fails(old, new):
    with pytest.raises(BenchError):
        model_fit.at_locked_corner(TT_HEADER.replace(old, new), "tt")


def test_locked_corner_unknown_name_fails():
    with pytest.raises(BenchError):
        model_fit.at_locked_corner(TT_HEADER, "corner_that_is_not_locked")
