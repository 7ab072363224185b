# ==============================================================================
# test_start.py  optran step retries of the deck runner
# ==============================================================================
import os
import stat
import sys

import pytest

from benches import sim

# Stands in for ngspice: the start fails whenever the deck's optran step is
# above FAKE_LIMIT_PS, as the latch decks do, and every call is counted.
FAKE = """#!{python}
import os, re, sys
text = open(sys.argv[-1]).read()
with open("calls.txt", "a") as handle:
    handle.write("x")
match = re.search(r"optran 0 0 0 (\\S+)", text)
step = match and (float(match.group(1)[:-1]) if match.group(1).endswith("p") else 1e12 * float(match.group(1)))
if match and step > float(os.environ["FAKE_LIMIT_PS"]):
    print("Note: Transient op started")
    print("The temperature limiting function received NaN.")
    print("Error: Transient op failed, timestep too small")
    sys.exit(1)
tran = re.search(r"^tran \\S+ \\S+ \\S+ (\\S+)p", text, re.M)
if tran and float(tran.group(1)) > float(os.environ.get("FAKE_TRAN_LIMIT_PS", "1e9")):
    print("Note: Transient op finished successfully")
    print("doAnalyses: TRAN:  Timestep too small; time = 6.51107e-09, timestep = 5e-24: trouble with q1")
    sys.exit(1)
if "optran" not in text and os.environ["FAKE_LIMIT_PS"] == "0":
    print("Error: no convergence")
    sys.exit(1)
print("Note: Transient op finished successfully")
print("figure: done = 1")
"""

DECK = "test deck\nv1 a 0 1\n.control\noptran 0 0 0 {step} 15n 0\ntran 1p 1n\n.endc\n.end\n"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(FAKE.format(python=sys.executable))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "run"
    work.mkdir()
    return work


def deck(folder, step="20p"):
    path = folder / "clock.sp"
    path.write_text(DECK.format(step=step))
    return path


def calls(folder):
    return len((folder / "calls.txt").read_text())


def test_a_good_start_runs_once_without_a_note(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "20")
    notes = []
    run = sim.ngspice(deck(fake), note=notes.append)
    assert (run.returncode, run.step_ps, run.attempts, calls(fake)) == (0, 20.0, 1, 1)
    assert notes == []


def test_a_failed_start_is_run_again_at_half_the_step(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "12")
    notes = []
    path = deck(fake)
    run = sim.ngspice(path, note=notes.append)
    assert (run.returncode, run.step_ps, run.attempts, calls(fake)) == (0, 10.0, 2, 2)
    assert "optran 0 0 0 10p 15n 0" in path.read_text()
    assert "figure: done = 1" in (fake / "clock.log").read_text()
    assert "Transient op failed" in (fake / "clock.start1.log").read_text()
    assert len(notes) == 1 and "10 ps" in notes[0] and "=" not in notes[0]


def test_the_step_falls_from_whatever_the_deck_holds(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "3")
    run = sim.ngspice(deck(fake, "1.2e-11"), note=lambda line: None)
    assert (run.returncode, run.step_ps, calls(fake)) == (0, 3.0, 3)


def test_a_start_that_fails_at_every_step_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "2")
    notes = []
    run = sim.ngspice(deck(fake), note=notes.append)
    assert (run.returncode, run.step_ps, calls(fake)) == (1, 5.0, 3)
    assert sim.start_failed(run.text)
    assert "failed again" in notes[0]


def test_sim_run_fails_a_deck_whose_start_never_succeeds(fake, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_LIMIT_PS", "1")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (fake / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(fake / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(fake))
    template = fake / "bench.in"
    template.write_text(DECK.format(step="20p"))
    with pytest.raises(sim.BenchError):
        sim.run(template, name="bench")
    monkeypatch.setenv("FAKE_LIMIT_PS", "10")
    assert sim.run(template, name="bench") == {"done": 1.0}
    assert "cut to 10 ps" in capsys.readouterr().out


def test_other_failures_are_not_retried(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "0")
    path = fake / "plain.sp"
    path.write_text("test deck\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n")
    run = sim.ngspice(path, note=lambda line: None)
    assert (run.returncode, run.step_ps, calls(fake)) == (1, None, 1)


def test_optran_step_is_read_in_any_unit():
    assert sim.optran_step_ps("optran 0 0 0 20p 15n 0\n") == pytest.approx(20.0)
    assert sim.optran_step_ps("  OPTRAN 0 0 0 0.01n 8n 0\n") == pytest.approx(10.0)
    assert sim.optran_step_ps("optran 0 0 0 5e-12 8n 0\n") == pytest.approx(5.0)
    assert sim.optran_step_ps("tran 1p 1n\n") is None


def test_a_garbled_optran_line_or_unequal_starts_fail():
    with pytest.raises(sim.BenchError):
        sim.optran_step_ps("optran 0 0 0 fast 15n 0\n")
    with pytest.raises(sim.BenchError):
        sim.optran_step_ps("optran 0 0 0 20p 15n 0\noptran 0 0 0 10p 15n 0\n")
    with pytest.raises(sim.BenchError):
        sim.optran_step_ps("optran 0 0 0 10p 15n 0\noptran 0 0 0 20p 15n 0\n")


def test_equal_starts_are_read_once_and_all_halved():
    text = "optran 0 0 0 20p 15n 0\ntran 1p 1n\noptran 0 0 0 0.02n 15n 0\n"
    assert sim.optran_step_ps(text) == pytest.approx(20.0)
    assert sim.with_optran_step(text, 10.0).count("optran 0 0 0 10p 15n 0") == 2


def test_a_nan_that_the_start_survives_is_no_failure():
    assert not sim.start_failed("The temperature limiting function received NaN.\n"
                                "Note: Transient op finished successfully\n")
    assert sim.start_failed("Error: Transient op failed, timestep too small\n")


STEPPED = "test deck\nv1 a 0 1\n.control\noptran 0 0 0 20p 15n 0\ntran 0.5p 35n 0 4p\n.endc\n.end\n"


def test_a_collapsed_transient_is_run_again_at_half_its_largest_step(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "20")
    monkeypatch.setenv("FAKE_TRAN_LIMIT_PS", "3")
    path = fake / "lane.sp"
    path.write_text(STEPPED)
    notes = []
    run = sim.ngspice(path, note=notes.append)
    assert (run.returncode, run.attempts, calls(fake)) == (0, 2, 2)
    assert "tran 0.5p 35n 0 2p" in path.read_text()
    assert "Timestep too small" in (fake / "lane.step1.log").read_text()
    assert len(notes) == 1 and "2 ps" in notes[0] and "ran to its end" in notes[0]


def test_a_transient_that_collapses_again_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "20")
    monkeypatch.setenv("FAKE_TRAN_LIMIT_PS", "1")
    path = fake / "lane.sp"
    path.write_text(STEPPED)
    notes = []
    run = sim.ngspice(path, note=notes.append)
    assert (run.returncode, calls(fake)) == (1, 2)
    assert "stopped again" in notes[0]


def test_the_start_and_the_step_are_both_retried(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "10")
    monkeypatch.setenv("FAKE_TRAN_LIMIT_PS", "3")
    path = fake / "lane.sp"
    path.write_text(STEPPED)
    run = sim.ngspice(path, note=lambda line: None)
    assert (run.returncode, run.step_ps, calls(fake)) == (0, 10.0, 3)
    assert "optran 0 0 0 10p 15n 0" in path.read_text() and "tran 0.5p 35n 0 2p" in path.read_text()


def test_a_start_failure_is_not_taken_for_a_collapsed_step():
    assert not sim.step_collapsed("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with q1")
    assert sim.step_collapsed("doAnalyses: TRAN:  Timestep too small; time = 6.5e-09, timestep = 5e-24")
    assert sim.tran_max_step_ps("tran 0.5p 35n 0 4p\n") == pytest.approx(4.0)
    assert sim.tran_max_step_ps("tran 1p 1n\ntran 1p 2n 0 4p\n") is None


def test_a_batch_keeps_its_order_and_retries_each_deck(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "12")
    first, second = fake / "first", fake / "second"
    first.mkdir()
    second.mkdir()
    decks = [deck(first, "20p"), deck(second, "5p")]
    runs = sim.run_decks(decks, jobs=2, note=lambda line: None)
    assert [(run.step_ps, run.attempts) for run in runs] == [(10.0, 2), (5.0, 1)]
    assert all(sim.checked(run, path) for run, path in zip(runs, decks))
    monkeypatch.setenv("FAKE_LIMIT_PS", "1")
    failed, = sim.run_decks([decks[1]], note=lambda line: None)
    with pytest.raises(sim.BenchError):
        sim.checked(failed, decks[1])
    with pytest.raises(sim.BenchError):
        sim.run_decks(decks, jobs=0)


def test_a_failed_check_stops_the_decks_not_yet_started(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LIMIT_PS", "0")
    first = fake / "plain.sp"
    first.write_text("test deck\nv1 a 0 1\n.control\ntran 1p 1n\n.endc\n.end\n")
    second = deck(fake, "5p")
    with pytest.raises(sim.BenchError):
        sim.run_decks([first, second], jobs=1, note=lambda line: None,
                      check=lambda path, run: sim.checked(run, path))
    assert calls(fake) == 1 and not (fake / "clock.log").exists()
    monkeypatch.setenv("FAKE_LIMIT_PS", "20")
    checked = []
    runs = sim.run_decks([second, second], jobs=1, note=lambda line: None,
                         check=lambda path, run: checked.append(sim.checked(run, path)))
    assert len(runs) == 2 and len(checked) == 2
