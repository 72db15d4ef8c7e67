"""Naming a signoff run by its commit and its report's time only (run_stamp in
docs/datasheet_tables.py, which docs/plots.py and model/yield.py use): known answers on a
made-up checkout, and a run whose commit cannot be determined failing, never named by a
placeholder or a folder."""
import hashlib
import json
import os
import subprocess
import sys
from datetime import datetime, timezone

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import datasheet_tables as dt  # noqa: E402

WHEN = datetime(2026, 12, 25, 23, 0, 30, tzinfo=timezone.utc).timestamp()


def git(where, *args):
    return subprocess.run(["git", "-C", str(where), "-c", "user.name=test",
                           "-c", "user.email=test@example.invalid", *args],
                          capture_output=True, text=True, check=True).stdout.strip()


def sha(text):
    return hashlib.sha256(text.encode()).hexdigest()


@pytest.fixture
def project(tmp_path):
    """A checkout with two committed files and a run folder under build/ (ignored), whose
    report.json lists the two files and one generated file as its inputs."""
    top = tmp_path / "proj"
    (top / "benches").mkdir(parents=True)
    (top / "benches" / "cal.sp").write_text("* cal bench\n")
    (top / "signoff.toml").write_text("name = 'x'\n")
    (top / ".gitignore").write_text("build/\n")
    git(top, "init", "-q")
    git(top, "add", ".")
    git(top, "commit", "-q", "-m", "one")
    run = top / "build" / "signoff" / "x"
    run.mkdir(parents=True)
    (top / "build" / "net.spice").write_text("* generated\n")
    write_report(run, {"benches/cal.sp": sha("* cal bench\n"),
                       "signoff.toml": sha("name = 'x'\n"),
                       "build/net.spice": sha("* generated\n")})
    return top, run


def write_report(run, inputs, verdict="OPEN"):
    rep = {"name": "x", "verdict": verdict, "figures": {}}
    if inputs is not None:
        rep["inputs"] = inputs
    (run / "report.json").write_text(json.dumps(rep))
    os.utime(run / "report.json", (WHEN, WHEN))


def test_a_run_is_its_commit_and_its_reports_time(project):
    top, run = project
    st = dt.run_stamp(run)
    assert st.commit == git(top, "rev-parse", "--short", "HEAD")
    assert st.time == "2026-12-25 23:00 UTC"
    assert st.verdict == "OPEN"
    assert st.name == "commit %s, report of 2026-12-25 23:00 UTC" % st.commit
    assert "the HEAD of the checkout that holds the run folder" in st.how
    assert "the 2 inputs of the run that git tracks" in st.how
    assert "1 generated ones (ignored by git) not compared" in st.how
    assert str(run) not in st.name + st.how and "build" not in st.name + st.how


def test_an_input_named_through_a_parent_folder_is_its_plain_path(project):
    top, run = project
    write_report(run, {"signoff/../benches/cal.sp": sha("* cal bench\n"),
                       "signoff.toml": sha("name = 'x'\n")})
    st = dt.run_stamp(run)
    assert "the 2 inputs of the run that git tracks" in st.how
    write_report(run, {"signoff/../benches/cal.sp": sha("* other\n")})
    with pytest.raises(dt.RunUnnamed, match=r"benches/cal\.sp differ"):
        dt.run_stamp(run)


def test_the_run_line_names_no_folder(project):
    top, run = project
    line = dt.run_line(run)
    commit = git(top, "rev-parse", "--short", "HEAD")
    assert line.startswith("Figures from the signoff run of commit %s (report of "
                           "2026-12-25 23:00 UTC, verdict SIGNOFF OPEN)" % commit)
    assert str(top) not in line and "build/signoff" not in line


def test_uncommitted_changes_are_named(project):
    top, run = project
    (top / "signoff.toml").write_text("name = 'y'\n")  # not the run's input any more
    st = dt.run_stamp(run)
    assert st.commit.endswith(" with uncommitted changes")
    assert "uncommitted changes to tracked files" in st.how


def test_an_input_that_differs_from_the_commit_fails(project):
    top, run = project
    (top / "benches" / "cal.sp").write_text("* cal bench, changed\n")
    git(top, "commit", "-q", "-am", "two")  # the run was made before this commit
    with pytest.raises(dt.RunUnnamed, match=r"not made at commit [0-9a-f]+ .*benches/cal\.sp "
                                            r"differ"):
        dt.run_stamp(run)


def test_an_input_in_no_commit_fails(project):
    top, run = project
    (top / "benches" / "new.sp").write_text("* new\n")  # untracked, not ignored
    rep = json.loads((run / "report.json").read_text())
    rep["inputs"]["benches/new.sp"] = sha("* new\n")
    write_report(run, rep["inputs"])
    with pytest.raises(dt.RunUnnamed, match=r"benches/new\.sp not in it"):
        dt.run_stamp(run)


def test_a_report_without_inputs_is_named_unchecked(project):
    top, run = project
    write_report(run, None)
    st = dt.run_stamp(run)
    assert st.commit == git(top, "rev-parse", "--short", "HEAD")
    assert "report.json lists no inputs to check it against" in st.how


def test_a_run_folder_in_no_checkout_takes_the_generators(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    write_report(run, None)
    st = dt.run_stamp(run)
    assert st.commit.split()[0] == git(ROOT, "rev-parse", "--short", "HEAD")
    assert "the generator's own checkout (the run folder is in no git checkout)" in st.how


def test_no_checkout_anywhere_fails(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    write_report(run, None)
    monkeypatch.setattr(dt, "HERE", tmp_path)
    with pytest.raises(dt.RunUnnamed, match="in no git checkout.*cannot be determined"):
        dt.run_stamp(run)


def test_no_git_fails(project, monkeypatch):
    top, run = project
    monkeypatch.setenv("PATH", "")
    with pytest.raises(dt.RunUnnamed, match="cannot be determined"):
        dt.run_stamp(run)


def test_a_checkout_without_a_commit_fails(tmp_path):
    top = tmp_path / "empty"
    run = top / "build" / "signoff" / "x"
    run.mkdir(parents=True)
    git(top, "init", "-q")
    write_report(run, None)
    with pytest.raises(dt.RunUnnamed, match="git names no HEAD commit"):
        dt.run_stamp(run)


@pytest.mark.parametrize("text, message", [
    (None, "report.json: missing"),
    ("{not json", "report.json: not JSON"),
    ("[1, 2]", "not a signoff report"),
    ('{"verdict": "OPEN", "inputs": [1]}', "its inputs are not a table of files"),
])
def test_a_bad_report_fails(project, text, message):
    top, run = project
    os.remove(run / "report.json")
    if text is not None:
        (run / "report.json").write_text(text)
    with pytest.raises(dt.RunUnnamed, match=message):
        dt.run_stamp(run)


def test_the_run_line_fails_cleanly(tmp_path, monkeypatch):
    monkeypatch.setattr(dt, "HERE", tmp_path)
    run = tmp_path / "run"
    run.mkdir()
    write_report(run, None)
    with pytest.raises(SystemExit, match="datasheet_tables: .*cannot be determined"):
        dt.run_line(run)


def test_plots_name_their_runs_by_commit_and_time(project, tmp_path, monkeypatch):
    import plots
    top, run = project
    st = dt.run_stamp(run)
    text = plots.readme([("a.png", "a plot", [st.name])], [st])
    assert "- `a.png`: a plot. Run: commit %s, report of 2026-12-25 23:00 UTC." % st.commit in text
    assert "The run of %s: its commit was read from git" % st.name in text
    assert str(top) not in text
    # a run that cannot be named stops the script before any plot is written
    monkeypatch.setattr(dt, "HERE", tmp_path)
    bare = tmp_path / "bare"
    bare.mkdir()
    write_report(bare, None)
    out = tmp_path / "plots"
    monkeypatch.setattr(sys, "argv", ["plots.py", "--run", str(bare), "--out", str(out)])
    with pytest.raises(SystemExit, match="plots: .*cannot be determined"):
        plots.main()
    assert list(out.iterdir()) == []
