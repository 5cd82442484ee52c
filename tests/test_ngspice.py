# ngspice runner tests

import os

import pytest

from cupll import ngspice

RC_DECK = """* rc step
V1 in 0 PULSE(0 1 0 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.tran 5p 3n
.meas tran vout FIND v(out) AT=2n
.meas tran never WHEN v(out)=5
.end
"""


def test_run_returns_measured_value_and_raw(tmp_path):
    log_text, raw_path = ngspice.run(RC_DECK, tmp_path, "rc")
    values = ngspice.printed(log_text, ["vout"])
    print(f"vout {values['vout']:.4f}")
    assert values["vout"] == pytest.approx(1 - 0.1353353, abs=5e-3)
    assert raw_path == tmp_path / "rc.raw" and raw_path.is_file()
    assert (tmp_path / "rc.log").read_text() == log_text
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_printed_raises_on_failed_or_absent_measure(tmp_path):
    log_text, _ = ngspice.run(RC_DECK, tmp_path, "rc")
    with pytest.raises(ngspice.SimulationError, match="never"):
        ngspice.printed(log_text, ["vout", "never"])
    with pytest.raises(ngspice.SimulationError, match="absent"):
        ngspice.printed(log_text, ["absent"])


def test_printed_reads_echo_and_print_lines():
    log_text = "gain = -3.5e+01\n  vmax                =  9.933416e-01 at=  1.6e-08\nnoise\n"
    assert ngspice.printed(log_text) == {"gain": -35.0, "vmax": 0.9933416}


@pytest.mark.parametrize("deck", [
    "* unknown subcircuit\nV1 in 0 1\nX1 in out nosuch\n.tran 1n 10n\n.end\n",
    "* unknown model\nV1 in 0 1\nR1 in out 1k\nC1 out 0 1p\nM1 out in 0 0 nomodel\n.tran 1n 10n\n.end\n",
    "* missing include\n.include /nonexistent/nokit.inc\nV1 in 0 1\nR1 in 0 1k\n.tran 1n 10n\n.end\n",
])
def test_run_raises_on_failing_deck(tmp_path, deck):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "bad")
    assert (tmp_path / "bad.log").is_file()


def test_run_raises_on_timeout(tmp_path):
    deck = "* long run\nV1 in 0 SIN(0 1 1G)\nR1 in out 1k\nC1 out 0 1p\n.tran 0.1p 100u\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="longer than"):
        ngspice.run(deck, tmp_path, "long", timeout_minutes=0.02)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: trouble with node \"x1.a\"",
    "run simulation(s) aborted",
    "Error: unknown subckt: x1 in out nosuch",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_log_failures_catch_aborts_with_exit_zero(line):
    assert ngspice.log_failures(f"Circuit: * deck\n{line}\nTotal elapsed time (seconds) = 0.1\n")


def test_log_failures_leave_measure_failures_to_printed():
    log_text = ("Error: measure  never  when(WHEN) : out of interval\n"
                " .meas tran never when v(out)=5 failed!\n")
    assert ngspice.log_failures(log_text) == []


def test_existing_startup_file_is_kept(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n* kept\n")
    ngspice.run(RC_DECK, tmp_path, "rc")
    assert "* kept" in (tmp_path / ".spiceinit").read_text()


def test_userinit_directory_is_left_to_ngspice(tmp_path, monkeypatch):
    init_folder = tmp_path / "init"
    init_folder.mkdir()
    (init_folder / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init_folder))
    ngspice.run(RC_DECK, tmp_path / "run", "rc")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_header_and_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.sp")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/netlist.sp")
    assert ngspice.header_and_netlist() == ".include /tmp/header.sp\n.include /tmp/netlist.sp"
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_NETLIST"):
        ngspice.header_and_netlist()


def test_background_run_is_niced_and_gives_the_same_answer(tmp_path):
    print("background run at a higher niceness")
    deck = RC_DECK.replace(".end\n", ".control\nrun\nshell nice | tee niceness.txt\nquit\n.endc\n.end\n")
    log_text, _ = ngspice.run(deck, tmp_path, "rc", niceness=ngspice.BACKGROUND)
    reported = int((tmp_path / "niceness.txt").read_text())
    assert reported == min(19, os.nice(0) + ngspice.BACKGROUND)
    foreground, _ = ngspice.run(RC_DECK, tmp_path / "plain", "rc")
    assert ngspice.printed(log_text, ["vout"]) == ngspice.printed(foreground, ["vout"])


# analysis time of a log

def test_analysis_minutes_sums_each_circuit():
    log_text = ("x\nTotal analysis time (seconds) = 90\ny\n"
                " Total analysis time (seconds) = 30.0\n")
    assert ngspice.analysis_minutes(log_text, 2) == pytest.approx(2.0)


def test_analysis_minutes_of_a_real_run(tmp_path):
    deck = "* rc timed\nV1 in 0 PULSE(0 1 0 1p 1p 1 2)\nR1 in out 1k\nC1 out 0 1p\n" \
           ".control\ntran 5p 3n\nrusage time\n.endc\n.end\n"
    log_text, _ = ngspice.run(deck, tmp_path, "timed")
    minutes = ngspice.analysis_minutes(log_text, 1)
    print(f"rc run: {minutes * 60:.4f} s")
    assert 0 < minutes < 1


@pytest.mark.parametrize("log_text, runs", [
    ("Total analysis time (seconds) = 12\n", 2),
    ("no time here\n", 1),
    ("Total analysis time (seconds) = 0\n", 1),
    ("Total analysis time (seconds) = 1.2.3\n", 1),
])
def test_analysis_minutes_refuses_a_missing_or_garbled_time(log_text, runs):
    with pytest.raises(ngspice.SimulationError):
        ngspice.analysis_minutes(log_text, runs)


def test_cpu_minutes_counts_a_waited_child():
    import subprocess
    before = ngspice.cpu_minutes()
    subprocess.run(["python3", "-c", "sum(range(3000000))"], check=True)
    after = ngspice.cpu_minutes()
    print(f"child took {(after - before) * 60:.3f} s")
    assert after > before


def test_run_tells_a_crash_from_an_error(tmp_path, monkeypatch):
    # A stand-in ngspice that stops itself with SIGSEGV, and one that exits with 1
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for name, body in (("crash", "kill -SEGV $$"), ("fail", "exit 1")):
        folder = bin_folder / name
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    path = os.environ["PATH"]
    monkeypatch.setenv("PATH", f"{bin_folder / 'crash'}:{path}")
    with pytest.raises(ngspice.SimulationCrash, match="signal 11"):
        ngspice.run(RC_DECK, tmp_path / "crash", "rc")
    monkeypatch.setenv("PATH", f"{bin_folder / 'fail'}:{path}")
    with pytest.raises(ngspice.SimulationError, match="exited with 1") as caught:
        ngspice.run(RC_DECK, tmp_path / "fail", "rc")
    assert not isinstance(caught.value, ngspice.SimulationCrash)
