"""Controller testbench around the receiver model, and the controller's reset test, in Icarus."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl" / "tb"

BENCHES = {
    "reset": {
        "top": "reset_tb",
        "sources": ["checks.sv", "reset_tb.sv"],
        "model": False,
        "tests": ["reset"],
    },
    "controller": {
        "top": "controller_tb",
        "sources": ["checks.sv", "controller_tb.sv"],
        "model": True,
        "tests": ["ready_late", "clean", "chips", "forced_errors", "readout", "test_en_drop",
                  "delay_sweep", "sample_point"],
    },
}

RESULT = re.compile(r"result (\w+): (\d+) checks, (\d+) failed")
FAIL = re.compile(r"FAIL (\w+): .+: expected .+, seen .+")
END = "end of tests"


class BenchError(Exception):
    pass


def judge(text, tests):
    """Result of each test from a bench's output, as {test: (checks, failed)}, and its other lines."""
    results = {}
    fails = {}
    shown = []
    ended = False
    for line in text.splitlines():
        if line.startswith("result"):
            match = RESULT.fullmatch(line)
            if not match:
                raise BenchError(f"garbled result line: {line!r}")
            test, checks, failed = match.group(1), int(match.group(2)), int(match.group(3))
            if test not in tests:
                raise BenchError(f"result of an unknown test: {line!r}")
            if test in results:
                raise BenchError(f"second result of {test}")
            if failed > checks:
                raise BenchError(f"more failed checks than checks: {line!r}")
            results[test] = (checks, failed)
        elif line.startswith("FAIL"):
            match = FAIL.fullmatch(line)
            if not match:
                raise BenchError(f"garbled failure line: {line!r}")
            test = match.group(1)
            if test not in tests:
                raise BenchError(f"failure of an unknown test: {line!r}")
            fails[test] = fails.get(test, 0) + 1
            shown.append(line)
        elif line.startswith("info "):
            shown.append(line[5:])
        elif line == END:
            ended = True
        elif ended and line.strip() and "$finish" not in line:
            raise BenchError(f"output after the end of the tests: {line!r}")

    if not ended:
        raise BenchError("the bench did not reach its end")
    missing = [test for test in tests if test not in results]
    if missing:
        raise BenchError("no result for " + ", ".join(missing))
    for test, (checks, failed) in results.items():
        if fails.get(test, 0) != failed:
            raise BenchError(f"{test} reports {failed} failed checks and printed {fails.get(test, 0)}")
    return results, shown


def summary(results, tests):
    """Result lines in the bench's order, and the failed checks; a test that checked nothing fails."""
    lines = []
    failures = 0
    for test in tests:
        checks, failed = results[test]
        if checks == 0:
            lines.append(f"{test}: FAIL, no checks ran")
            failures += 1
        elif failed:
            lines.append(f"{test}: FAIL, {failed} of {checks} checks failed")
            failures += failed
        else:
            lines.append(f"{test}: pass, {checks} checks")
    return lines, failures


def run(name, bench, controller, model, parameters, folder):
    sources = [TESTBENCH / source for source in bench["sources"]] + [controller]
    command = ["iverilog", "-g2012", "-s", bench["top"], "-o", str(folder / f"{name}.vvp")]
    if bench["model"]:
        sources.append(model)
        command.append(f'-DRECEIVER_PARAMETERS="{parameters}"')
    missing = [str(source) for source in sources if not source.is_file()]
    if bench["model"] and not parameters.is_file():
        missing.append(str(parameters))
    if missing:
        raise BenchError("missing source " + ", ".join(missing))
    command += [str(source) for source in sources]

    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name} bench does not compile:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{name} bench stopped with exit code {simulated.returncode}:\n"
                         + "\n".join((simulated.stdout + simulated.stderr).splitlines()[-10:]))
    return judge(simulated.stdout, bench["tests"])


def block_parameters(folder):
    """Parameters that the block benches write at the bench's corner, in this run."""
    output = folder / "parameters.txt"
    with open(folder / "blocks.log", "w") as log:
        done = subprocess.run([sys.executable, str(ROOT / "model" / "parameters.py"), str(output)], cwd=ROOT,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not output.is_file():
        raise BenchError(f"the block benches failed, see {folder / 'blocks.log'}")
    return output


def parameters_for(given, folder, names):
    """The model's parameter file. Inside a signoff command bench the block benches write it in the same
    run; the stored model/parameters_tt.txt serves only a run by hand."""
    if given is not None:
        return given.resolve()
    if not any(BENCHES[name]["model"] for name in names):
        return None
    if os.environ.get("SIGNOFF_DIR"):
        if not os.environ.get("SIGNOFF_HEADER"):
            raise BenchError("SIGNOFF_HEADER is not set, so the block benches cannot run; the configuration "
                             "must list the receiver's cells for this bench")
        return block_parameters(folder)
    print("note: model parameters from the stored model/parameters_tt.txt, for a run by hand")
    return ROOT / "model" / "parameters_tt.txt"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--controller", type=Path, default=ROOT / "rtl" / "controller.sv")
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "receiver.sv")
    parser.add_argument("--parameters", type=Path,
                        help="model parameter file; by default the block benches write one when run by signoff")
    parser.add_argument("--bench", choices=sorted(BENCHES), action="append",
                        help="run only this bench (repeatable)")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = args.bench or list(BENCHES)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")
        parameters = parameters_for(args.parameters, folder, names)
        lines = []
        failures = 0
        for name in names:
            results, shown = run(name, BENCHES[name], args.controller.resolve(), args.model.resolve(),
                                 parameters, folder)
            bench_lines, bench_failures = summary(results, BENCHES[name]["tests"])
            lines += shown + bench_lines
            failures += bench_failures
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in lines:
        print(line)
    print(f"CPU time of the compiles and simulations: {used.ru_utime + used.ru_stime:.1f} s")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
