# ============================================================================
# test_spice_pipe.py  ngspice driven step by step through its pipe mode
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from spice_pipe import SpiceSession  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def folder(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the pipe-mode tests")
    for name in ("pipe_rc.sp", "pipe_rc_early.sp"):
        shutil.copyfile(CASES / name, tmp_path / name)
    return tmp_path


def rises(data, name="v(a)"):
    return measure.crossings(data["time"], data[name], 0.5, "rise")


def write_raw(session, folder):
    session.command("set filetype=binary", "write rc.raw v(a) v(b)")
    return measure.read_raw(folder / "rc.raw")


def test_steps_and_a_moved_source(folder):
    with SpiceSession("pipe_rc.sp", folder, "rc_ready") as session:
        first = write_raw(session, folder)
        assert 20e-9 < first["time"][-1] <= 20.01e-9

        # a stop in the pulse's low phase, where its edges move 100 ps later
        session.command("delete all", "stop when time > 31.5e-9", "resume")
        session.command("alter @v1[pulse] = [ 0 1 1.1e-09 1e-11 1e-11 2e-09 4e-09 ]")
        session.command("delete all", "stop when time > 40.5e-9", "resume")
        data = write_raw(session, folder)
        assert 40.5e-9 < data["time"][-1] <= 40.51e-9
        assert session.cpu_seconds() >= 0
        session.close()
    intervals = np.diff(rises(data))
    assert intervals[:-3] == pytest.approx(np.full(intervals.size - 3, 4e-9), abs=1e-13)
    assert intervals[-3:] == pytest.approx([4e-9, 4.1e-9, 4e-9], abs=1e-13)
    assert (folder / "pipe_rc.sp.log").read_text().count("pipe_marker_") >= 4


def test_commands_return_their_output(folder):
    with SpiceSession("pipe_rc.sp", folder, "rc_ready") as session:
        text = session.command("let half = 0.5", 'echo "half = $&half"')
        assert measure.figure(text, "half") == 0.5
        session.close()


def test_deck_without_its_hand_over_fails(folder):
    with pytest.raises(MeasureError):
        SpiceSession("pipe_rc_early.sp", folder, "rc_ready")


def test_wrong_ready_line_fails(folder):
    with pytest.raises(MeasureError, match="without"):
        SpiceSession("pipe_rc.sp", folder, "rc_started")


def test_command_error_fails(folder):
    with SpiceSession("pipe_rc.sp", folder, "rc_ready") as session:
        with pytest.raises(MeasureError):
            session.command("let broken = v(nowhere)")
        session.kill()


def test_ngspice_ending_early_fails(folder):
    # quit among the commands ends ngspice before the marker that follows
    with SpiceSession("pipe_rc.sp", folder, "rc_ready") as session:
        with pytest.raises(MeasureError, match="ended"):
            session.command("quit")
        with pytest.raises(MeasureError, match="ended"):
            session.command("resume")


def test_killed_ngspice_fails(folder):
    with SpiceSession("pipe_rc.sp", folder, "rc_ready") as session:
        session.process.kill()
        session.process.wait()
        with pytest.raises(MeasureError):
            session.command("delete all", "stop when time > 30e-9", "resume")


def test_missing_deck_fails(folder):
    with pytest.raises(MeasureError, match="no deck"):
        SpiceSession("nodeck.sp", folder, "rc_ready")
