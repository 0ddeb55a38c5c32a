# ============================================================================
# test_wire_table.py  Tests of the wire-load and crossing tables
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import wire_table  # noqa: E402
from wire_table import Row, TableError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = CASES / "wire_limits.toml"
PENDING = CASES / "wire_pending.txt"

MAX_ROW = Row("range_low", "blocks", "f_low_ghz", high=3.0, unit="GHz")
MIN_ROW = Row("range_high", "blocks", "f_high_ghz", low=4.5, unit="GHz")

# f_low_ghz, f_high_ghz by scale and corner
BLOCKS = {
    (1, "tt"): (2.31, 6.56), (1, "ss"): (2.45, 6.07),
    (2, "tt"): (2.52, 6.02), (2, "ss"): (2.80, 5.40),
}
# power_mw, model_error_pct by scale and corner
LOOP = {
    (1, "tt"): (1.10, 6.0), (1, "ss"): (0.95, 43.8),
    (2, "tt"): (1.21, 7.5), (2, "ss"): (1.02, 12.0),
}


# ----------------------------------------------------------------------------
# Recorded runs
# ----------------------------------------------------------------------------
def write_run(folder, bench, corner, changes, figures=None, failure=None):
    folder.mkdir(parents=True)
    (folder / "run.txt").write_text(
        f"bench = {bench}\ncorner = {corner}\nchanges = {changes}\ncommit = 8ec8bde\n"
        f"command = signoff sim signoff/pll.toml {bench} --corner {corner}\nexit = 0\n")
    lines = [f"{name} = {value}" for name, value in (figures or {}).items()]
    if failure:
        lines.append(f"bench failed: {failure}")
    else:
        lines.append("bench_cpu_min = 4.5")
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    (folder / "time.txt").write_text("cpu_s = 270.0 30.0\n")


def write_runs(root, skip=(), loop_failure=None):
    for (scale, corner), (low, high) in BLOCKS.items():
        if ("blocks", scale, corner) not in skip:
            write_run(root / f"blocks-{corner}-{scale}x", "blocks", corner, f"cwire={0.15e-15 * scale:g}",
                      {"f_low_ghz": low, "f_high_ghz": high})
    for (scale, corner), (power, error) in LOOP.items():
        failure = loop_failure if (scale, corner) == (2, "ss") else None
        write_run(root / f"loop-{corner}-{scale}x", "loop", corner, f"cwire={0.15e-15 * scale:g}",
                  {"power_mw": power, "model_error_pct": error}, failure)
    write_run(root / "blocks-ss-cold", "blocks", "ss", "vdd=0.665 temp=-40", {"f_low_ghz": 3.2, "f_high_ghz": 5.9})
    write_run(root / "blocks-ss-passives-low", "blocks", "ss", "rscale=0.8 cscale=0.8", {"f_low_ghz": 3.3},
              "model cold start at N = 12 did not lock")
    return root


def generate(root, tmp_path):
    wires, crossings = tmp_path / "wires.rst", tmp_path / "crossings.rst"
    status = wire_table.main(["--runs", str(root), "--limits", str(LIMITS), "--pending", str(PENDING),
                              "--wires", str(wires), "--crossings", str(crossings)])
    return status, wires, crossings


def table_line(text, row):
    """Cells of the first list-table entry that starts with row."""
    lines = text.splitlines()
    start = lines.index(f"   * - {row}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line.removeprefix("     - "))
    return cells


# ----------------------------------------------------------------------------
# Worst corner and margin
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values", [{"tt": 2.31, "ss": 2.45}, {"ss": 2.45, "tt": 2.31}])
def test_worst_of_max_row_is_largest_in_both_orders(values):
    assert wire_table.worst(MAX_ROW, values) == ("ss", 2.45)


@pytest.mark.parametrize("values", [{"tt": 6.56, "ss": 6.07}, {"ss": 6.07, "tt": 6.56}])
def test_worst_of_min_row_is_smallest_in_both_orders(values):
    assert wire_table.worst(MIN_ROW, values) == ("ss", 6.07)


@pytest.mark.parametrize("values", [{"tt": 2.31, "ss": None}, {"ss": None, "tt": 2.31}])
def test_failed_run_is_worst_in_both_orders(values):
    assert wire_table.worst(MAX_ROW, values) == ("ss", None)


@pytest.mark.parametrize("values, corners", [
    ({"tt": None, "ss": 2.31, "ff": None}, "tt, ff"),
    ({"ff": None, "ss": 2.31, "tt": None}, "ff, tt"),
])
def test_every_failed_corner_is_named(values, corners):
    assert wire_table.worst(MAX_ROW, values) == (corners, None)


def test_worst_of_nothing_fails():
    with pytest.raises(TableError):
        wire_table.worst(MAX_ROW, {})


def test_margin_of_max_row():
    assert MAX_ROW.margin(2.45) == pytest.approx(0.55)
    assert MAX_ROW.margin(3.2) == pytest.approx(-0.2)


def test_margin_of_min_row():
    assert MIN_ROW.margin(6.07) == pytest.approx(1.57)
    assert MIN_ROW.margin(4.0) == pytest.approx(-0.5)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------
def test_figures_known():
    figures = wire_table.parse_figures((CASES / "wire_figures_good.txt").read_text(), "good")
    assert figures == {"f_low_ghz": 2.3118, "f_high_ghz": 6.5618, "bench_cpu_min": 4.6}


def test_garbled_figure_fails():
    with pytest.raises(TableError, match="f_low_ghz"):
        wire_table.parse_figures((CASES / "wire_figures_garbled.txt").read_text(), "garbled")


def test_figure_printed_twice_differently_fails():
    with pytest.raises(TableError, match="twice"):
        wire_table.parse_figures("f_low_ghz = 2.3\nf_low_ghz = 2.4\n", "twice")


def test_garbled_run_record_fails(tmp_path):
    folder = tmp_path / "blocks-tt-2x"
    folder.mkdir()
    shutil.copy(CASES / "wire_run_garbled.txt", folder / "run.txt")
    shutil.copy(CASES / "wire_figures_good.txt", folder / "figures.txt")
    with pytest.raises(TableError, match="key = value"):
        wire_table.read_run(folder)


def test_failed_run_keeps_its_reason(tmp_path):
    folder = tmp_path / "loop-ss-2x"
    write_run(folder, "loop", "ss", "cwire=3e-16")
    shutil.copy(CASES / "wire_figures_failed.txt", folder / "figures.txt")
    run = wire_table.read_run(folder)
    assert not run.completed
    assert run.failure.startswith("the loop is not locked: vctrl spreads 4.10 mV")
    assert run.cpu_min == pytest.approx(5.0)


def test_run_that_stopped_early_is_failed(tmp_path):
    folder = tmp_path / "blocks-tt-2x"
    write_run(folder, "blocks", "tt", "cwire=3e-16")
    (folder / "figures.txt").write_text("f_low_ghz = 2.3\n")
    (folder / "sim.txt").write_text("blocks tt cwire=3e-16: bash exited with 1: Traceback; see x\n")
    assert wire_table.read_run(folder).failure == "bash exited with 1: Traceback; see x"


def test_run_scale_from_cwire(tmp_path):
    corners, _ = wire_table.read_limits(LIMITS)
    write_run(tmp_path / "a", "blocks", "tt", "cwire=0.3e-15")
    write_run(tmp_path / "b", "blocks", "tt", "cwire=0.45e-15")
    assert wire_table.wire_scale(wire_table.read_run(tmp_path / "a"), corners) == 2
    with pytest.raises(TableError, match="1x and 2x"):
        wire_table.wire_scale(wire_table.read_run(tmp_path / "b"), corners)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def test_wire_table_known(tmp_path):
    status, wires, _ = generate(write_runs(tmp_path / "runs"), tmp_path)
    assert status == 0
    text = wires.read_text()
    assert text.startswith(".. Generated by ``python3 benches/wire_table.py")
    assert table_line(text, "range_low")[:6] == [
        "at most 3 GHz", "2.45 GHz (ss)", "+0.55 GHz", "2.8 GHz (ss)", "+0.2 GHz", "-0.35 GHz"]
    assert table_line(text, "range_high")[:6] == [
        "at least 4.5 GHz", "6.07 GHz (ss)", "+1.57 GHz", "5.4 GHz (ss)", "+0.9 GHz", "-0.67 GHz"]
    assert table_line(text, "power")[1:3] == ["1.1 mW (tt)", "+10.9 mW"]
    assert table_line(text, "model_agreement")[1:6] == ["43.8 % (ss)", "-23.8 %", "12 % (ss)", "+8 %", "+31.8 %"]
    assert table_line(text, "model_agreement")[-1] == "model against schematic"
    assert table_line(text, "power (mW)") == ["1.1", "1.21", "-0.11"] + ["not a corner of the row"] * 3
    assert table_line(text, "range_high (GHz)") == ["6.56", "6.02", "-0.54", "6.07", "5.4", "-0.67"]
    assert "The row jitter is not printed by these benches yet and stands pending." in text


def test_failed_loop_run_is_recorded(tmp_path):
    status, wires, _ = generate(write_runs(tmp_path / "runs", loop_failure="vctrl still moves"), tmp_path)
    assert status == 0
    text = wires.read_text()
    assert table_line(text, "model_agreement")[3:6] == ["failed (ss)", "none", "none"]
    assert table_line(text, "model_agreement (%)")[3:] == ["43.8", "failed, 12 printed before the failure", "none"]
    assert "failed: vctrl still moves" in table_line(text, "loop-ss-2x")


def test_crossing_table_known(tmp_path):
    status, _, crossings = generate(write_runs(tmp_path / "runs"), tmp_path)
    assert status == 0
    text = crossings.read_text()
    assert table_line(text, "blocks-ss-cold")[:4] == ["ss", "0.665", "-40", "1.2"]
    assert table_line(text, "blocks-ss-passives-low")[:4] == ["ss", "0.665", "125", "0.8"]
    assert table_line(text, "range_low") == ["at most 3 GHz", "3.2, fail",
                                             "fail, the run failed after printing 3.3, outside the limit"]
    assert table_line(text, "range_high") == ["at least 4.5 GHz", "5.9, pass", "fail, the run failed before printing it"]
    assert "failed: model cold start at N = 12 did not lock" in table_line(text, "blocks-ss-passives-low")
    assert "Each block's shortest bench, the blocks bench, ran" in text


def test_missing_run_fails(tmp_path):
    status, wires, _ = generate(write_runs(tmp_path / "runs", skip=[("blocks", 2, "ss")]), tmp_path)
    assert status == 1
    assert not wires.exists()


def test_missing_figure_fails(tmp_path):
    root = write_runs(tmp_path / "runs")
    figures = root / "blocks-ss-2x" / "figures.txt"
    figures.write_text(figures.read_text().replace("f_high_ghz", "f_top_ghz"))
    assert generate(root, tmp_path)[0] == 1


def test_figure_no_run_printed_and_not_pending_fails(tmp_path):
    root = write_runs(tmp_path / "runs")
    pending = tmp_path / "pending"
    pending.write_text("wire_load_study   not run\n")
    status = wire_table.main(["--runs", str(root), "--limits", str(LIMITS), "--pending", str(pending),
                              "--wires", str(tmp_path / "w.rst"), "--crossings", str(tmp_path / "c.rst")])
    assert status == 1


def test_empty_run_folder_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    assert generate(tmp_path / "runs", tmp_path)[0] == 1


def test_paths_in_a_reason_are_literals():
    text = "cp.sp: ngspice exit code 1, see build/wires/run/ss_temp_-40.0_vdd_0.665/cp.sp.log"
    assert wire_table.literal_paths(text) == (
        "cp.sp: ngspice exit code 1, see ``build/wires/run/ss_temp_-40.0_vdd_0.665/cp.sp.log``")
    assert wire_table.literal_paths("no path here") == "no path here"
    assert wire_table.literal_paths("``a/b``") == "``a/b``"


# ----------------------------------------------------------------------------
# Choice of benches
# ----------------------------------------------------------------------------
def generate_benches(root, tmp_path, benches):
    wires, crossings = tmp_path / "wires.rst", tmp_path / "crossings.rst"
    status = wire_table.main(["--runs", str(root), "--limits", str(LIMITS), "--pending", str(PENDING),
                              "--wires", str(wires), "--crossings", str(crossings), "--benches", benches])
    return status, wires


def test_blocks_alone_leave_out_the_loop(tmp_path):
    root = write_runs(tmp_path / "runs")
    for folder in root.glob("loop-*"):
        shutil.rmtree(folder)
    status, wires = generate_benches(root, tmp_path, "blocks")
    assert status == 0
    text = wires.read_text()
    assert "the blocks bench at the normal (1x)" in text
    assert table_line(text, "range_low")[1] == "2.45 GHz (ss)"
    assert "   * - power" not in text


def test_chosen_bench_without_runs_fails(tmp_path):
    root = write_runs(tmp_path / "runs")
    for folder in root.glob("loop-*"):
        shutil.rmtree(folder)
    assert generate_benches(root, tmp_path, "blocks,loop")[0] == 1


def test_unknown_bench_fails(tmp_path):
    assert generate_benches(write_runs(tmp_path / "runs"), tmp_path, "blocks,nobench")[0] == 1


# ----------------------------------------------------------------------------
# Crossings alone, and the trim bench's project rows
# ----------------------------------------------------------------------------
PROJECT = CASES / "wire_project.toml"


def write_crossings(root, trim_figures=None):
    write_run(root / "blocks-ss-cold", "blocks", "ss", "vdd=0.665 temp=-40", {"f_low_ghz": 3.2, "f_high_ghz": 5.9})
    write_run(root / "trim-ss-cold", "trim", "ss", "vdd=0.665 temp=-40",
              trim_figures if trim_figures is not None else {"phase_margin_deg": 48.2, "bandwidth_min_mhz": 8.4})
    write_run(root / "trim-ss-passives-low", "trim", "ss", "rscale=0.8 cscale=0.8",
              {"phase_margin_deg": 54.3, "bandwidth_min_mhz": 5.9})
    return root


def generate_crossings(root, tmp_path, benches="blocks,trim", documents="crossings"):
    wires, crossings = tmp_path / "wires.rst", tmp_path / "crossings.rst"
    status = wire_table.main(["--runs", str(root), "--limits", str(LIMITS), "--project", str(PROJECT),
                              "--pending", str(PENDING), "--wires", str(wires), "--crossings", str(crossings),
                              "--benches", benches, "--documents", documents])
    return status, wires, crossings


def test_crossings_alone_need_no_wire_runs(tmp_path):
    status, wires, crossings = generate_crossings(write_crossings(tmp_path / "runs"), tmp_path)
    assert status == 0
    assert not wires.exists()
    text = crossings.read_text()
    assert table_line(text, "trim_phase_margin") == ["at least 50 deg", "not run", "48.2, fail", "54.3, pass"]
    assert table_line(text, "trim_bandwidth_low") == ["at least 6 MHz", "not run", "8.4, pass", "5.9, fail"]
    assert table_line(text, "range_low") == ["at most 3 GHz", "3.2, fail", "not run", "not run"]
    assert "the blocks and trim benches, ran" in text


def test_wire_table_still_needs_its_runs(tmp_path):
    assert generate_crossings(write_crossings(tmp_path / "runs"), tmp_path, documents="wires,crossings")[0] == 1


def test_crossing_row_printed_by_no_run_fails(tmp_path):
    root = write_crossings(tmp_path / "runs", trim_figures={"bandwidth_min_mhz": 8.4})
    shutil.rmtree(root / "trim-ss-passives-low")
    assert generate_crossings(root, tmp_path)[0] == 1


def test_crossing_row_of_a_failed_run_is_a_failure(tmp_path):
    root = write_crossings(tmp_path / "runs")
    shutil.rmtree(root / "trim-ss-passives-low")
    shutil.rmtree(root / "trim-ss-cold")
    write_run(root / "trim-ss-cold", "trim", "ss", "vdd=0.665 temp=-40", {}, "ring table stopped")
    status, _, crossings = generate_crossings(root, tmp_path)
    assert status == 0
    assert table_line(crossings.read_text(), "trim_phase_margin") == [
        "at least 50 deg", "not run", "fail, the run failed before printing it"]


def test_unknown_document_fails(tmp_path):
    assert generate_crossings(write_crossings(tmp_path / "runs"), tmp_path, documents="crossings,nodoc")[0] == 1


def test_source_of_a_model_row_that_names_its_runs():
    assert wire_table.row_source("Phase margin (model from this bench's pump and ring runs)") == "model"
    with pytest.raises(TableError):
        wire_table.row_source("Phase margin (from this bench's runs)")
