import io
import os
import subprocess

import progress


def test_started_runs_lists_bench_and_place(tmp_path):
    (tmp_path / "decode" / "tt_carrier_0.3").mkdir(parents=True)
    (tmp_path / "decode" / "fast_hot_carrier_0.8").mkdir()
    (tmp_path / "supply" / "tt").mkdir(parents=True)
    (tmp_path / "supply" / "run.log").write_text("not a run")
    assert progress.started_runs(str(tmp_path)) == [
        "decode fast_hot_carrier_0.8", "decode tt_carrier_0.3", "supply tt"]
    assert progress.started_runs(str(tmp_path / "missing")) == []


def test_watch_prints_each_run_once_and_stops_with_the_process(tmp_path):
    finished = subprocess.Popen(["true"])
    finished.wait()
    (tmp_path / "step" / "tt").mkdir(parents=True)
    (tmp_path / "step" / "slow_cold").mkdir()
    out = io.StringIO()
    count = progress.watch(str(tmp_path), finished.pid, 0, clock=lambda: 0.0, sleep=lambda s: None, out=out)
    lines = out.getvalue().splitlines()
    assert count == 2
    assert [line.split("s  ")[1] for line in lines] == ["step at slow_cold", "step at tt"]


def test_watch_follows_a_live_process(tmp_path):
    calls = []
    live = subprocess.Popen(["sleep", "30"])

    def sleep(seconds):
        calls.append(seconds)
        if len(calls) == 1:
            os.makedirs(tmp_path / "thd" / "tt")
        else:
            live.kill()
            live.wait()

    out = io.StringIO()
    try:
        count = progress.watch(str(tmp_path), live.pid, 1, clock=lambda: 0.0, sleep=sleep, out=out)
    finally:
        live.kill()
    assert count == 1 and "thd at tt" in out.getvalue()
    assert len(calls) >= 2


def test_main_refuses_a_garbled_pid():
    try:
        progress.main(["build/signoff/lfwake/spec", "not-a-pid"])
    except SystemExit as stop:
        assert stop.code == 2
    else:
        raise AssertionError("a garbled pid was taken")
