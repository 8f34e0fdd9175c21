# ==============================================================================
# test_engine.py : strict reader, log check and sessions
# ==============================================================================

import re
import subprocess

import pytest

from flopsettle import engine
from flopsettle.engine import Column, JobError

from conftest import CASES

COLUMNS = [Column("tcq", "new"), Column("tq20", "new")]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_reader_accepts_conditional_column_missing_on_old_point():
    points, _ = engine.read_points(CASES / "engine/good.out", COLUMNS, keys=["0", "1", "2"])
    assert [p.status for p in points] == ["new", "old", "new"]
    assert points[1].values == {}
    assert points[2].values["tcq"] == pytest.approx(1.754569e-10, rel=1e-15, abs=0)


def test_reader_fails_conditional_column_missing_on_new_point():
    with pytest.raises(JobError, match="point 1 .new. has no tcq"):
        engine.read_points(CASES / "engine/missing_new.out", COLUMNS, keys=["0", "1"])


def test_reader_fails_missing_point():
    with pytest.raises(JobError, match="missing \\['3'\\]"):
        engine.read_points(CASES / "engine/good.out", COLUMNS, keys=["0", "1", "2", "3"])


def test_reader_fails_extra_point():
    with pytest.raises(JobError, match="extra \\['3'\\]"):
        engine.read_points(CASES / "engine/extra.out", COLUMNS, keys=["0", "1", "2"])


def test_reader_fails_garbled_value():
    with pytest.raises(JobError, match="garbled.out:2: value of tcq does not parse"):
        engine.read_points(CASES / "engine/garbled.out", COLUMNS, keys=["0"])


def test_reader_fails_missing_unconditional_column():
    columns = [Column("offset"), Column("tcq", "new")]
    with pytest.raises(JobError, match="point 1 .old. has no offset"):
        engine.read_points(CASES / "engine/unconditional.out", columns, keys=["0", "1"])


def test_reader_fails_missing_file(tmp_path):
    with pytest.raises(JobError, match="no points file"):
        engine.read_points(tmp_path / "points.out", COLUMNS)


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------

def test_log_check_fails_ngspice_error():
    text = (CASES / "engine/error.log").read_text()
    bad = engine.check_log(text, "error.log", tolerated=["tcq"])
    assert len(bad) == 2 and "Timestep too small" in bad[0]


def test_log_check_tolerates_failed_conditional_measure_only():
    text = (CASES / "engine/conditional.log").read_text()
    assert engine.check_log(text, "conditional.log", tolerated=["tcq"]) == []
    assert len(engine.check_log(text, "conditional.log", tolerated=[])) == 1


def test_columns_line_is_required():
    with pytest.raises(JobError, match="no '\\* columns:' line"):
        engine.parse_columns("* title\n.control\n.endc\n", "deck")
    with pytest.raises(JobError, match="unknown status"):
        engine.parse_columns("* title\n* columns: tcq@late\n", "deck")


# ------------------------------------------------------------------------------
# Circuit nodes
# ------------------------------------------------------------------------------

def test_circuit_nodes_include_mos_terminals():
    subckts = engine.subckt_table((CASES / "engine/mos_cell.spice").read_text())
    deck = (CASES / "engine/mos_tb.cir").read_text()
    assert engine.circuit_nodes(deck, subckts) == ["vpwr", "in", "a", "q", "xbuf.mid", "vpb"]


# ------------------------------------------------------------------------------
# Sessions
# ------------------------------------------------------------------------------

def _job(tmp_path, control, files, columns, keys):
    text = (CASES / "engine" / control).read_text()
    extra = {name: (CASES / "engine" / source).read_text() for name, source in files.items()}
    return engine.Job(control, tmp_path / "run", text, extra, keys=keys, columns=columns)


def test_seventeen_digits_survive_point_inc(tmp_path):
    job = _job(tmp_path, "roundtrip.cir", {"roundtrip_tb.cir": "roundtrip_tb.cir"},
               [Column("echoed")], ["0"])
    outcome = engine.run_job(job)
    assert outcome.points[0].values["echoed"] == pytest.approx(1.2345678901234567e-10, rel=1e-15, abs=0)


def test_vector_of_one_value_can_be_indexed(tmp_path):
    control = "\n".join([
        "* one-value vector", "* columns: first", "v1 n 0 1", "r1 n 0 1k", ".control",
        "set numdgt=18", "op",
        engine.compose("p_only", [2.5e-12]),
        "let first = p_only[0]",
        'echo "point 0 new" > points.out',
        "print first >> points.out",
        ".endc", ".end", ""])
    job = engine.Job("one", tmp_path / "run", control, keys=["0"], columns=[Column("first")])
    assert engine.run_job(job).points[0].values["first"] == 2.5e-12


def test_ngspice_error_fails_the_job(tmp_path):
    job = _job(tmp_path, "roundtrip.cir", {"roundtrip_tb.cir": "roundtrip_tb.cir"},
               [Column("echoed")], ["0"])
    job.control = job.control.replace("op\n", "op\nlet broken = nosuchvector + 1\n")
    with pytest.raises(JobError, match="nosuchvector"):
        engine.run_job(job)


def test_process_size_stays_flat_over_500_points(tmp_path, tt_models):
    job = _job(tmp_path, "memory.cir", {}, [Column("vend")], [str(k) for k in range(500)])
    template = (CASES / "engine/memory_tb.cir").read_text()
    job.files["memory_tb.cir"] = template.replace("%{models}", str(tt_models))
    engine.run_job(job)
    log = (tmp_path / "run/ngspice.log").read_text()
    sizes = [float(m) for m in re.findall(r"Current ngspice program size\s*=\s*(\S+) MB", log)]
    assert len(sizes) == 500
    assert max(sizes[50:]) <= 1.10 * sizes[49], (sizes[49], max(sizes[50:]))


# ------------------------------------------------------------------------------
# Analysis times
# ------------------------------------------------------------------------------

def test_analysis_times_are_read_from_every_line():
    text = "x\nTransient analysis time = 0.740195\ny\nTransient analysis time = 1.25\n"
    assert engine.analysis_times(text, "log") == [0.740195, 1.25]


@pytest.mark.parametrize("line", ["Transient analysis time = ", "Transient analysis time = fast",
                                  "Transient analysis time", "Transient analysis time = nan",
                                  "Transient analysis time = -0.1"])
def test_garbled_analysis_time_fails(line):
    with pytest.raises(engine.JobError, match="log:2: analysis time"):
        engine.analysis_times(f"x\n{line}\n", "log")


def test_jobs_that_share_a_name_fail_before_any_session(tmp_path, monkeypatch):
    # the old and new side of one direction once shared a run folder, and the
    # second session's clean-up crashed the stage
    started = []
    monkeypatch.setattr(engine, "run_job", lambda job: started.append(job.name))
    jobs = [engine.Job("a/window_rise", tmp_path / "a", ""),
            engine.Job("a/window_rise", tmp_path / "b", "")]
    with pytest.raises(JobError, match="two jobs share the name a/window_rise"):
        engine.run_jobs(jobs, 2, strict=False)
    jobs[1] = engine.Job("a/window_rise_old", tmp_path / "a", "")
    with pytest.raises(JobError, match="or the folder"):
        engine.run_jobs(jobs, 2, strict=False)
    assert started == []
