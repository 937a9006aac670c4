"""Short tests of the logic bench's output reader."""
import pytest

from ladlux.logic import LogicError, bench_failures, main, total_failures

CLEAN = """ctrl_tb.cycles = 4013
ctrl_tb.tap_changes = 281
ctrl_tb.failures = 0
"""

FAILED = """FAIL 520.0 ns a tap line closed expected 1 seen 0
FAIL 520.0 ns tap lines against the model expected 2008 seen 0
FAIL 720.0 ns a tap line closed expected 1 seen 0
ctrl_tb.cycles = 4013
ctrl_tb.failures = 3
"""


def test_clean_output_gives_zero():
    assert bench_failures(CLEAN, "ctrl_tb") == 0


def test_failed_output_gives_its_count():
    assert bench_failures(FAILED, "ctrl_tb") == 3


def test_missing_end_line_fails():
    with pytest.raises(LogicError):
        bench_failures("ctrl_tb.cycles = 4013\n", "ctrl_tb")
    with pytest.raises(LogicError):
        bench_failures("", "ctrl_tb")


def test_other_bench_end_line_fails():
    with pytest.raises(LogicError):
        bench_failures("reset_tb.failures = 0\n", "ctrl_tb")


@pytest.mark.parametrize("line", ["ctrl_tb.failures = 3x", "ctrl_tb.failures = ", "ctrl_tb.failures = -1",
                                  "ctrl_tb.failures=0", "ctrl_tb.failures = 1.5"])
def test_garbled_end_line_fails(line):
    with pytest.raises(LogicError):
        bench_failures(f"ctrl_tb.cycles = 4013\n{line}\n", "ctrl_tb")


def test_end_line_not_last_fails():
    with pytest.raises(LogicError):
        bench_failures(CLEAN + "FAIL 900.0 ns preset expected 1 seen 0\n", "ctrl_tb")


def test_repeated_end_line_fails():
    with pytest.raises(LogicError):
        bench_failures(CLEAN + "ctrl_tb.failures = 0\n", "ctrl_tb")


def test_count_against_printed_failures_fails():
    with pytest.raises(LogicError):
        bench_failures(FAILED.replace("failures = 3", "failures = 2"), "ctrl_tb")
    with pytest.raises(LogicError):
        bench_failures(CLEAN.replace("failures = 0", "failures = 1"), "ctrl_tb")


def test_total_adds_both_benches_in_either_order():
    assert total_failures({"ctrl_tb": 3, "reset_tb": 0}) == 3
    assert total_failures({"ctrl_tb": 0, "reset_tb": 3}) == 3
    assert total_failures({"ctrl_tb": 2, "reset_tb": 5}) == 7
    assert total_failures({"ctrl_tb": 0, "reset_tb": 0}) == 0


def fake_benches(monkeypatch, tmp_path, counts):
    def run_bench(folder, name, top, source):
        if counts[name] is None:
            raise LogicError(f"{name}: no end line")
        return counts[name]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("ladlux.logic.run_bench", run_bench)


@pytest.mark.parametrize("ctrl, reset", [(0, 3), (3, 0)])
def test_command_prints_the_sum(monkeypatch, tmp_path, capsys, ctrl, reset):
    fake_benches(monkeypatch, tmp_path, {"ctrl_tb": ctrl, "reset_tb": reset})
    main([])
    assert "failures = 3" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("ctrl, reset", [(None, 0), (0, None)])
def test_command_fails_without_a_count(monkeypatch, tmp_path, capsys, ctrl, reset):
    fake_benches(monkeypatch, tmp_path, {"ctrl_tb": ctrl, "reset_tb": reset})
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code not in (0, None)
    assert "failures =" not in capsys.readouterr().out
