import os
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic.py"
CONTROLLER = ROOT / "rtl" / "controller.sv"
TESTS = ["ready_late", "clean", "chips"]


def output(*lines, end=True):
    text = "\n".join(lines)
    if end:
        text += "\nend of tests\nrtl/tb/controller_tb.sv:427: $finish called at 16498312500 (1ps)"
    return text + "\n"


CLEAN = output("info clean: count 0, 254 strobes",
               "result ready_late: 20 checks, 0 failed",
               "result clean: 9 checks, 0 failed",
               "result chips: 90 checks, 0 failed")


def test_clean_output():
    results, shown = logic.judge(CLEAN, TESTS)
    assert results == {"ready_late": (20, 0), "clean": (9, 0), "chips": (90, 0)}
    assert shown == ["clean: count 0, 254 strobes"]
    lines, failures = logic.summary(results, TESTS)
    assert failures == 0
    assert lines == ["ready_late: pass, 20 checks", "clean: pass, 9 checks", "chips: pass, 90 checks"]


def test_failed_checks_are_counted():
    text = output("FAIL clean: count read out: expected 0, seen 3",
                  "FAIL chips: clean: chips on inject: expected 254 right, seen 2 wrong, the first at chip 7",
                  "FAIL clean: sample strobes: expected 254, seen 253",
                  "result ready_late: 20 checks, 0 failed",
                  "result clean: 9 checks, 2 failed",
                  "result chips: 90 checks, 1 failed")
    results, shown = logic.judge(text, TESTS)
    lines, failures = logic.summary(results, TESTS)
    assert failures == 3
    assert "clean: FAIL, 2 of 9 checks failed" in lines
    assert sum(line.startswith("FAIL") for line in shown) == 3


def test_test_without_checks_fails():
    results, _ = logic.judge(CLEAN.replace("20 checks", "0 checks"), TESTS)
    lines, failures = logic.summary(results, TESTS)
    assert failures == 1
    assert lines[0] == "ready_late: FAIL, no checks ran"


CHIPS = "result chips: 90 checks, 0 failed"


@pytest.mark.parametrize("text", [
    CLEAN.replace(CHIPS + "\n", ""),
    CLEAN.replace("90 checks", "ninety checks"),
    CLEAN.replace("result clean: 9 checks, 0 failed", "result clean: 9 checks"),
    CLEAN.replace("result clean:", "result clean_run:"),
    CLEAN.replace("end of tests\n", ""),
    CLEAN.replace(CHIPS, CHIPS + "\n" + CHIPS),
    CLEAN.replace(CHIPS, "result chips: 90 checks, 1 failed"),
    CLEAN.replace(CHIPS, "FAIL chips: chips on inject\nresult chips: 90 checks, 1 failed"),
    CLEAN.replace(CHIPS, "FAIL chips: x: expected 1, seen 0\n" + CHIPS),
    CLEAN.replace(CHIPS, "FAIL other: x: expected 1, seen 0\n" + CHIPS),
    CLEAN.replace("result clean: 9 checks, 0 failed", "result clean: 9 checks, 10 failed"),
    CLEAN + CHIPS + "\n",
    "",
], ids=["missing", "non_number", "cut_short", "unknown_test", "no_end", "twice", "failed_without_line",
        "garbled_failure", "line_without_failed", "failure_of_unknown_test", "more_failed_than_checks",
        "after_end", "empty"])
def test_bad_output_is_an_error(text):
    with pytest.raises(logic.BenchError):
        logic.judge(text, TESTS)


def run_script(tmp_path, *arguments, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_simulator_fails(tmp_path):
    done = run_script(tmp_path, "--bench", "reset", path=str(tmp_path))
    assert done.returncode != 0
    assert "failures" not in done.stdout
    assert "iverilog is not installed" in done.stderr


def test_missing_model_fails(tmp_path):
    done = run_script(tmp_path, "--model", tmp_path / "receiver.sv", "--parameters", CONTROLLER)
    assert done.returncode != 0
    assert "missing source" in done.stderr
    assert "failures" not in done.stdout


def test_controller_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "controller.sv"
    broken.write_text(CONTROLLER.read_text().replace("endmodule", ""))
    done = run_script(tmp_path, "--bench", "reset", "--controller", broken)
    assert done.returncode != 0
    assert "does not compile" in done.stderr
    assert "failures" not in done.stdout


def test_reset_bench_passes_on_the_controller(tmp_path):
    done = run_script(tmp_path, "--bench", "reset")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "reset: pass, 8 checks" in lines
    assert lines[-1] == "failures = 0"


def test_reset_bench_finds_an_output_without_reset(tmp_path):
    source = CONTROLLER.read_text()
    line = "      strobe       <= 1'b0;\n"
    assert source.count(line) == 1
    copy = tmp_path / "controller.sv"
    copy.write_text(source.replace(line, ""))
    done = run_script(tmp_path, "--bench", "reset", "--controller", copy)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "reset: FAIL, 3 of 8 checks failed" in lines
    assert lines[-1] == "failures = 3"


def test_signoff_run_without_the_cells_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, SCRIPT, "--bench", "controller"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert "failures" not in done.stdout


def test_failed_block_benches_fail_the_bench(tmp_path):
    # a header without the rest of a command bench's settings stops the block benches at once
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    done = subprocess.run([sys.executable, SCRIPT, "--bench", "controller"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "the block benches failed" in done.stderr
    assert "failures" not in done.stdout


def test_parameters_by_hand_and_given(tmp_path, monkeypatch):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    assert logic.parameters_for(None, tmp_path, ["controller"]) == ROOT / "model" / "parameters_tt.txt"
    assert logic.parameters_for(tmp_path / "p.txt", tmp_path, ["controller"]) == (tmp_path / "p.txt").resolve()
    assert logic.parameters_for(None, tmp_path, ["reset"]) is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.parameters_for(None, tmp_path, ["reset"]) is None
    with pytest.raises(logic.BenchError):
        logic.parameters_for(None, tmp_path, ["controller"])
