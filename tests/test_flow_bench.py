# ============================================================================
# test_flow_bench.py  Tests of the flow bench's report parser
# ============================================================================

import fnmatch
import gzip
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "flow"
DESIGN = Path("asap7") / "pll_ctrl" / "base"
CORNER_REPORT = Path("reports") / DESIGN / "6_corners.rpt"


@pytest.fixture
def build(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def swap(text, first, second):
    return text.replace(first, "TEMP").replace(second, first).replace("TEMP", second)


def swap_corners(text):
    return swap(text, "corner slow", "corner fast")


def stage_block(text, name, corner):
    """The lines of one stage's block in the corner report."""
    start = text.index(f"\nstage {name} corner {corner}\n") + 1
    ends = [text.find(mark, start) for mark in ("\nstage ", "\nunrouted nets")]
    return text[start:min(end for end in ends if end > 0) + 1]


UP_STAGE_1 = "u_lock_detect.u_up_delay.g_stage[1].u_stage"


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_known_answer(build):
    values = flow_bench.figures(build)

    assert values["setup_slack_ns"] == pytest.approx(0.13287)
    assert values["hold_slack_ns"] == pytest.approx(0.02235)
    assert values["route_drc"] == 1
    assert values["antenna_nets"] == 1
    assert values["unrouted_nets"] == 0
    assert values["violations"] == 2
    assert values["logic_cells"] == 2554
    assert values["logic_area_um2"] == pytest.approx(309.72)
    assert values["logic_power_uw"] == pytest.approx(206.0)
    assert values["chain_cells"] == 4
    assert values["chain_delay_slow_ps"] == pytest.approx(160.0)
    assert values["chain_delay_fast_ps"] == pytest.approx(73.0)


def test_unrouted_nets_count_as_violations(build):
    report = build / CORNER_REPORT
    report.write_text(report.read_text().replace("unrouted nets 0", "unrouted nets 3"))

    assert flow_bench.figures(build)["violations"] == 5


def test_nanosecond_unit(build):
    report = build / CORNER_REPORT
    report.write_text(report.read_text().replace("time unit ps", "time unit ns"))

    assert flow_bench.figures(build)["setup_slack_ns"] == pytest.approx(132.87)


# ----------------------------------------------------------------------------
# Worst of the two corners
# ----------------------------------------------------------------------------
def test_worst_corner_in_both_orders(build):
    # The case has the worse setup slack at slow and the worse hold at fast.
    # Swapping the corners' names puts each at the other corner.
    report = build / CORNER_REPORT
    first = flow_bench.figures(build)
    report.write_text(swap_corners(report.read_text()))
    second = flow_bench.figures(build)

    for name in ("setup_slack_ns", "hold_slack_ns"):
        assert first[name] == pytest.approx(second[name])
    assert second["setup_slack_ns"] == pytest.approx(0.13287)
    assert second["hold_slack_ns"] == pytest.approx(0.02235)
    assert second["chain_delay_slow_ps"] == pytest.approx(75.0)
    assert second["chain_delay_fast_ps"] == pytest.approx(151.0)


def test_worst_chain_in_both_orders(build):
    # The up chain is the longer one at both corners (160 and 151 ps slow,
    # 75 and 73 ps fast). The slow figure takes the longer chain and the
    # fast figure the shorter, whichever chain holds it.
    report = build / CORNER_REPORT
    first = flow_bench.figures(build)
    report.write_text(swap(report.read_text(), "u_up_delay", "u_dn_delay"))
    second = flow_bench.figures(build)

    for values in (first, second):
        assert values["chain_delay_slow_ps"] == pytest.approx(160.0)
        assert values["chain_delay_fast_ps"] == pytest.approx(73.0)


def test_negative_slack_at_one_corner(build):
    report = build / CORNER_REPORT
    text = report.read_text().replace("ref                                   496.70",
                                      "ref                                  -250.00")
    report.write_text(text)

    assert flow_bench.figures(build)["setup_slack_ns"] == pytest.approx(-0.25)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", [
    CORNER_REPORT,
    Path("reports") / DESIGN / "6_finish.rpt",
    Path("logs") / DESIGN / "5_2_route.log",
    Path("logs") / DESIGN / "6_report.log",
    Path("results") / DESIGN / "6_final.v",
])
def test_missing_report_fails(build, name):
    (build / name).unlink()

    with pytest.raises(FlowError, match="missing report"):
        flow_bench.figures(build)


def test_corner_without_slack_fails(build):
    report = build / CORNER_REPORT
    text = report.read_text()
    report.write_text(re.sub(r"corner fast hold\n.*?\n\n", "corner fast hold\n\n", text, flags=re.S))

    with pytest.raises(FlowError, match="no hold slack at fast"):
        flow_bench.figures(build)


@pytest.mark.parametrize("name, old, new", [
    ("reports/{}/6_corners.rpt", "ref                                   132.87",
     "ref                                   13x.87"),
    ("reports/{}/6_corners.rpt", "div_mid                                57.65", "div_mid         VIOLATED"),
    ("reports/{}/6_corners.rpt", "time unit ps", "time unit furlongs"),
    ("reports/{}/6_corners.rpt", "unrouted nets 0\n", ""),
    ("reports/{}/6_corners.rpt", "corner fast hold", "corner fast slew"),
    ("reports/{}/6_corners.rpt", "unrouted nets 0", "unrouted nets none"),
    ("reports/{}/6_corners.rpt", "Delay = 79.90", "Delay = 79.9O"),
    ("reports/{}/6_corners.rpt", "Delay = 36.50\nA v", "Delay = 36.50 ps\nA v"),
    ("reports/{}/6_corners.rpt", "stage u_lock_detect.u_dn_delay.g_stage[1].u_stage corner slow",
     "stage u_lock_detect.u_dn_delay.g_stage[1].u_stage slow"),
    ("logs/{}/5_2_route.log", "Number of violations", "Number of violation"),
    ("logs/{}/5_2_route.log", "Found 1 net violations", "Found net violations"),
    ("logs/{}/6_report.log", "  Inverter                                361      15.88",
     "  Inverter                                many     15.88"),
    ("logs/{}/6_report.log", "  Total ", "  Sum "),
    ("reports/{}/6_finish.rpt", "Corner: fast", "Corner: typical"),
    ("reports/{}/6_finish.rpt", "Total                  8.56e-05   4.24e-05   3.86e-06   1.32e-04",
     "Total                  8.56e-05   4.24e-05   3.86e-06   n/a"),
])
def test_garbled_report_fails(build, name, old, new):
    path = build / name.format(DESIGN)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))

    with pytest.raises(FlowError):
        flow_bench.figures(build)


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_chain_missing_from_corner_report_fails(build, corner):
    report = build / CORNER_REPORT
    text = report.read_text()
    for stage in range(2):
        text = text.replace(stage_block(text, f"u_lock_detect.u_dn_delay.g_stage[{stage}].u_stage", corner), "")
    report.write_text(text)

    with pytest.raises(FlowError, match=f"at {corner}: chain stages missing"):
        flow_bench.figures(build)


def test_stage_missing_at_one_corner_fails(build):
    report = build / CORNER_REPORT
    text = report.read_text()
    report.write_text(text.replace(stage_block(text, UP_STAGE_1, "fast"), ""))

    with pytest.raises(FlowError, match="chain stages missing"):
        flow_bench.figures(build)


def test_chain_missing_from_netlists_fails(build):
    # The dn chain is gone from both netlists and from the report, so only
    # the list of expected chains can catch it.
    for name in ("1_2_yosys.v", "6_final.v"):
        netlist = build / "results" / DESIGN / name
        text = netlist.read_text()
        netlist.write_text(re.sub(r" BUFx12_ASAP7_75t_R \\u_lock_detect\.u_dn_delay.*?\);\n", "", text, flags=re.S))
    report = build / CORNER_REPORT
    text = report.read_text()
    for corner in ("slow", "fast"):
        for stage in range(2):
            text = text.replace(stage_block(text, f"u_lock_detect.u_dn_delay.g_stage[{stage}].u_stage", corner), "")
    report.write_text(text)

    with pytest.raises(FlowError, match="delay chains in the netlist"):
        flow_bench.figures(build)


def test_stage_without_rising_delay_fails(build):
    report = build / CORNER_REPORT
    text = report.read_text()
    block = stage_block(text, UP_STAGE_1, "slow")
    report.write_text(text.replace(block, block.replace("Delay = 79.90\n", "")))

    with pytest.raises(FlowError, match="no rising delay"):
        flow_bench.figures(build)


def test_stage_reported_twice_fails(build):
    report = build / CORNER_REPORT
    text = report.read_text()
    block = stage_block(text, UP_STAGE_1, "slow")
    report.write_text(text.replace(block, block + block))

    with pytest.raises(FlowError, match="reported twice"):
        flow_bench.figures(build)


def test_resized_chain_stage_fails(build):
    netlist = build / "results" / DESIGN / "6_final.v"
    text = netlist.read_text()
    netlist.write_text(text.replace(r"BUFx12_ASAP7_75t_R \u_lock_detect.u_up_delay.g_stage[1]",
                                    r"BUFx4_ASAP7_75t_R \u_lock_detect.u_up_delay.g_stage[1]"))

    with pytest.raises(FlowError, match="delay chain stages"):
        flow_bench.figures(build)


def test_lost_chain_stage_fails(build):
    netlist = build / "results" / DESIGN / "6_final.v"
    text = netlist.read_text()
    netlist.write_text(text.replace(r"\u_lock_detect.u_up_delay.g_stage[1].u_stage", "hold452"))

    with pytest.raises(FlowError, match="delay chain stages"):
        flow_bench.figures(build)


# ----------------------------------------------------------------------------
# Cells kept from use
# ----------------------------------------------------------------------------
def make_patterns(path, name):
    """The words of NAME's assignments in a makefile, continuations joined."""
    text = path.read_text().replace("\\\n", " ")
    words = []
    for line in text.splitlines():
        match = re.match(rf"\s*(?:override\s+)?(?:export\s+)?{name}\s*(\+?=)(.*)", line)
        if match:
            if match.group(1) == "=":
                words = []
            words += match.group(2).split()
    return words


def test_chain_cell_is_free_in_the_flow():
    # The platform's list bars every *xp* cell, the hold buffers among them,
    # and the flow no longer overrides it.
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"
    source = (ROOT / "rtl" / "pulse_delay.sv").read_text()
    synthesis = source[source.index("`ifdef SYNTHESIS"):source.index("`else")]
    cells = set(re.findall(r"^\s*(\w+_ASAP7_75t_R)\s+u_stage\b", synthesis, re.M))
    assert len(cells) == 1
    cell = cells.pop()

    for corner in ("SS", "FF"):
        names = set()
        for path in (platform / "lib" / "NLDM").glob(f"asap7sc7p5t_*_RVT_{corner}_*.lib*"):
            opener = gzip.open if path.suffix == ".gz" else open
            with opener(path, "rt") as handle:
                names |= set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", handle.read(), re.M))
        assert cell in names

    patterns = make_patterns(platform / "config.mk", "DONT_USE_CELLS")
    assert patterns
    assert not any(fnmatch.fnmatchcase(cell, pattern) for pattern in patterns)
    assert not make_patterns(ROOT / "flow" / "config.mk", "DONT_USE_CELLS")
