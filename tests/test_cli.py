import io
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from egad import cli, flow
from egad.spice.characterise import Progress, TableJob, TableResult, worker_count
from egad.spice.rawfile import RawFileError

from conftest import THREE_STATE

A21OI = "sky130_fd_sc_hd__a21oi_1"


@pytest.fixture
def no_work(monkeypatch):
    def refuse():
        raise AssertionError("the kit netlist was read before the options were checked")
    monkeypatch.setattr(flow, "load_netlist", refuse)


# REFUSED BEFORE ANY WORK

def test_empty_cells_refused(build, no_work, capsys):
    assert cli.main(["characterise", "--cells"]) == 2
    assert "--cells is given an empty list" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5"])
def test_bad_jobs_refused(build, no_work, monkeypatch, capsys, value):
    monkeypatch.setenv("EGAD_JOBS", value)
    assert cli.main(["characterise"]) == 2
    assert f"EGAD_JOBS is '{value}'" in capsys.readouterr().err
    monkeypatch.delenv("EGAD_JOBS")
    assert cli.main(["libs", "--jobs", value]) == 2
    assert f"--jobs is '{value}'" in capsys.readouterr().err


def test_worker_count(monkeypatch):
    monkeypatch.delenv("EGAD_JOBS", raising=False)
    assert worker_count() == (os.cpu_count() or 1)
    monkeypatch.setenv("EGAD_JOBS", "1")
    assert worker_count() == 1
    assert worker_count("3") == 3


def test_ngspice_checked_first(build, no_work, monkeypatch, tmp_path, capsys):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert cli.main(["characterise"]) == 2
    assert "ngspice not found on PATH" in capsys.readouterr().err


def test_unknown_corner(build, no_work, capsys):
    assert cli.main(["characterise", "--corner", "nokit_corner"]) == 2
    assert "unknown corner nokit_corner" in capsys.readouterr().err


def test_options_a_command_does_not_use(build, no_work):
    for argv in (["function", "--corner", "nokit_corner"], ["arcs", "--jobs", "2"],
                 ["libs", "--cells", A21OI]):
        with pytest.raises(SystemExit) as end:
            cli.main(argv)
        assert end.value.code == 2


def test_second_run_refused(build, no_work, capsys):
    with cli.build_lock(build):
        assert cli.main(["arcs"]) == 2
    assert "is in use by another egad run (pid" in capsys.readouterr().err


def test_help_describes_every_command_and_option():
    text = cli.parser().format_help()
    for name, (_, about, options) in cli.COMMANDS.items():
        assert name in text
        sub = cli.parser()._subparsers._group_actions[0].choices[name].format_help()
        assert " ".join(about.split()[:3]) in " ".join(sub.split())
        for option in options:
            assert f"--{option.replace('_', '-')}" in sub


# REPORTS AND STAGE ERRORS

def test_subset_reports_go_to_build(build, capsys):
    assert cli.main(["arcs", "--cells", A21OI]) == 0
    assert (build / "reports" / "arcs.md").is_file()
    assert not (cli.REPORTS / "arcs.md").exists()


def test_three_state_cells_refused_by_name(build, capsys):
    # einvp_1 and ebufn_1 as the kit holds them: the kit reader takes their grids, and the
    # function stage refuses them by name while a21oi_1 is still compared
    assert cli.main(["function", "--cells", *THREE_STATE, A21OI]) == 1
    text = (build / "reports" / "function.md").read_text()
    for cell in THREE_STATE:
        section = text.split(f"## {cell}")[1].split("## ")[0]
        assert "The cell was not compared" in section and "Z" in section
    assert "1 of 3 cells agree" in text


def test_raw_error_is_one_line(build, monkeypatch, capsys):
    def broken(args, config, netlist):
        raise RawFileError("build/runs/w1/point.raw", "plot 1: time is not finite at point 0")

    monkeypatch.setitem(cli.COMMANDS, "arcs", (broken, "", ("cells",)))
    assert cli.main(["arcs"]) == 1
    err = capsys.readouterr().err
    assert err == "egad arcs: build/runs/w1/point.raw: plot 1: time is not finite at point 0\n"


# PROGRESS

def results(cells):
    jobs = [TableJob(cell, "tt", "tt", 1.8, 25.0, "fresh", "n.sp", [], "A", "Y", {}, "rise",
                     "rise", [0.01], [0.001], {}, label=f"A-Y/0/{k}")
            for cell in cells for k in ("rise", "fall")]
    return jobs, [TableResult(job, [[1.0]], [[1.0]], [[1.0]], seconds=1.0 + k)
                  for k, job in enumerate(jobs)]


def test_progress_off_terminal():
    jobs, done = results(["c1", "c2"])
    stream = io.StringIO()
    progress = Progress(jobs, "characterise tt fresh", stream)
    for result in done:
        progress.done(result)
    assert stream.getvalue().splitlines() == [
        "characterise tt fresh: c1 done, slowest table 2.0 s (A-Y/0/fall)",
        "characterise tt fresh: c2 done, slowest table 4.0 s (A-Y/0/fall)"]


def test_progress_on_terminal():
    class Terminal(io.StringIO):
        def isatty(self):
            return True

    jobs, done = results(["c1"])
    stream = Terminal()
    progress = Progress(jobs, "characterise tt fresh", stream)
    progress.done(done[1])
    assert "\rcharacterise tt fresh: 1/2 tables, slowest 2.0 s (c1 A-Y/0/fall)" in stream.getvalue()
    progress.done(done[0])
    assert stream.getvalue().endswith("c1 done, slowest table 2.0 s (A-Y/0/fall)\033[K\n")


# INTERRUPT

@pytest.mark.ngspice
def test_interrupt_is_short_and_clean(build, extracted):
    shutil.copytree(extracted, build / "extracted")
    env = {**os.environ, "EGAD_BUILD": str(build), "EGAD_JOBS": "2"}
    egad = Path(sys.executable).parent / "egad"
    for command in ("hci", "shift"):
        subprocess.run([str(egad), command, "--cells", A21OI], env=env, check=True,
                       capture_output=True)
    run = subprocess.Popen([str(egad), "characterise", "--cells", A21OI, "--corner", "tt_025C_1v80"],
                           env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           start_new_session=True,
                           preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # wait, by count of polls, until a point has been written
    for _ in range(3000):
        if any(build.glob("runs/w*/point.raw")) or run.poll() is not None:
            break
        time.sleep(0.01)
    assert run.poll() is None, run.communicate()
    os.killpg(run.pid, signal.SIGINT)
    out, err = run.communicate()
    assert run.returncode == 130
    assert "Traceback" not in err
    assert err.strip().splitlines()[-1] == "egad characterise: interrupted"
    assert not list(build.glob("runs/**/*.raw"))
