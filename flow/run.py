#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "controller.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE = "ihp-sg13g2/controller/base"
THREADS = 2
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# report parsing

def count_drc(text):
    violations = 0
    has_box = True
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise FlowError(f"DRC report: violation without a box before line {number}")
            violations += 1
            has_box = False
        elif violations and line.startswith(("srcs:", "comment:")):
            pass
        elif violations and re.fullmatch(r"bbox = \(.+\) - \(.+\) on Layer \S+", line):
            has_box = True
        else:
            raise FlowError(f"DRC report: unparsed line {number}: {line}")
    if not has_box:
        raise FlowError("DRC report: last violation has no box")
    return violations


def drc_metric(text):
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"routing metrics: no DRC count ({error})") from None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"routing metrics: DRC count is {value!r}")
    return value


def count_antennas(text):
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"antenna log: {len(found)} net violation counts, expected one")
    return int(found[0])


def read_slacks(text):
    # every unannotated driver must be one whose net reaches nothing
    unloaded = set(re.findall(r"^unloaded driver (\S+)$", text, re.MULTILINE))
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE)
    if not match:
        raise FlowError("timing log: no parasitic annotation report")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise FlowError("timing log: unannotated drivers do not match their count")
    loaded = sorted(set(pins) - unloaded)
    if loaded:
        raise FlowError(f"timing log: nets without parasitics: {' '.join(loaded)}")
    if not re.search(r"^Found 0 partially unannotated drivers\.$", text, re.MULTILINE):
        raise FlowError("timing log: partially annotated nets")

    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing log: {len(found)} worst {side} slacks, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing log: worst {side} slack is {found[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"timing log: worst {side} slack is {found[0]}")
        slacks[side] = value
    return slacks["max"], slacks["min"]


# flow steps

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with code {result.returncode}, see {log}")


def flow_environment(work):
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)

    # the flow's helper scripts call python3 by name and need PyYAML, which the
    # project's venv lacks, so python3 points at the Python that the flow is given
    shim = work / "bin"
    shim.mkdir(exist_ok=True)
    python = shim / "python3"
    if python.is_symlink() or python.exists():
        python.unlink()
    python.symlink_to(env.get("PYTHON_EXE", "/usr/bin/python3"))
    env["PATH"] = f"{shim}{os.pathsep}{env['PATH']}"
    return env


def make(work, *targets):
    return ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets]


def liberty_files(work, env, corner):
    name = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run([str(part) for part in make(work, f"print-{name}")], cwd=work,
                            env=env, capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"no Liberty for the {corner} corner: {result.stderr.strip()}")
    files = match.group(1).split()
    for path in files:
        if not Path(path).is_file():
            raise FlowError(f"missing Liberty: {path}")
    return files


def figures(work):
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    env = flow_environment(work)
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    run(make(work, "finish"), work / "flow.log", env, work)

    drc = count_drc(read_text(reports / "5_route_drc.rpt"))
    metric = drc_metric(read_text(logs / "5_2_route.json"))
    if drc != metric:
        raise FlowError(f"DRC report lists {drc} violations and the router counted {metric}")

    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    env_antennas = dict(env, FLOW_ODB=str(odb), FLOW_ANTENNA_REPORT=str(work / "antennas.rpt"))
    run(["openroad", "-no_init", "-threads", THREADS, "-exit", FLOW / "antennas.tcl"],
        work / "antennas.log", env_antennas, work)
    antennas = count_antennas(read_text(work / "antennas.log"))

    found = {"violations": drc + antennas}
    for corner in CORNERS:
        for name in ("6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"missing {results / name}")
        env_timing = dict(env, FLOW_LIBERTY=" ".join(liberty_files(work, env, corner)),
                          FLOW_NETLIST=str(results / "6_final.v"),
                          FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
        log = work / f"timing_{corner}.log"
        run(["sta", "-no_init", "-exit", FLOW / "timing.tcl"], log, env_timing, work)
        setup, hold = read_slacks(read_text(log))
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


def main(args):
    if len(args) > 1:
        print("usage: flow/run.py [output folder]", file=sys.stderr)
        return 2
    if args:
        work = Path(args[0])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
    else:
        work = ROOT / "build" / "flow"
    try:
        found = figures(work.resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
