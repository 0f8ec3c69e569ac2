#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py   logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun

ROOT        = Path(__file__).resolve().parent.parent
MODEL       = ["model/pll_core_model.sv", "model/argontxclock_model.sv"]
LOGIC_BENCH = "model/logic_tb.sv"
RESET_BENCH = "model/reset_tb.sv"
RUN_LIMIT   = 600

# case groups of the logic bench, each run as its own vvp
PARTS       = ("main", "race_search", "race_trim", "race_lock")

FAILURES      = re.compile(r"^failures = (.*)$", re.M)
CASES         = re.compile(r"^cases = (.*)$", re.M)
RESET_UNKNOWN = re.compile(r"^reset_unknown = (.*)$", re.M)
RESET_CHECKS  = re.compile(r"^reset_checks = (.*)$", re.M)
FAILURE       = re.compile(r"^FAIL \S+: ", re.M)
CORE_ERROR    = re.compile(r"^ERROR pll_core_model: .*$", re.M)
MISSED_CASE   = re.compile(r"^CASE (\S+) FAILED$", re.M)


class LogicError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------
def count(pattern, text, name):
    """The one whole number that text prints under name."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {name}, expected 1")
    if not found[0].isdigit():
        raise LogicError(f"{name} reads {found[0]!r}, not a count")
    return int(found[0])


def parse_logic(text):
    """(failures, cases, missed case names) from the logic bench's output.

    The bench counts its own FAIL lines and the model's lock checks. The core
    model's own ERROR lines (unknown codes, divider limit) are added here.
    """
    failures = count(FAILURES, text, "failures")
    cases = count(CASES, text, "cases")
    listed = len(FAILURE.findall(text))
    if listed != failures:
        raise LogicError(f"logic bench counted {failures} failures but listed {listed}")
    return failures + len(CORE_ERROR.findall(text)), cases, MISSED_CASE.findall(text)


def parse_reset(text):
    """Unknown output bits counted by the reset test."""
    unknown = count(RESET_UNKNOWN, text, "reset_unknown")
    if count(RESET_CHECKS, text, "reset_checks") == 0:
        raise LogicError("reset test made no checks")
    return unknown


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def child(command, log):
    """Run one child process, write its log, and return its text and CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran over {RUN_LIMIT} s, see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    return text, cpu


def simulate(folder, name, sources):
    image = folder / f"{name}.vvp"
    _, compile_cpu = child(["iverilog", "-g2012", "-o", str(image), *sources], folder / f"{name}_compile.log")
    text, run_cpu = child(["vvp", "-n", str(image)], folder / f"{name}.log")
    spicerun.note(f"{name}: {compile_cpu:.1f} s of CPU to compile, {run_cpu:.1f} s to run")
    return text


def simulate_parts(folder, name, sources):
    """{part: output} of the bench's case groups, compiled once and run at once."""
    image = folder / f"{name}.vvp"
    _, compile_cpu = child(["iverilog", "-g2012", "-o", str(image), *sources], folder / f"{name}_compile.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        runs = {part: pool.submit(subprocess.run, ["vvp", "-n", str(image), f"+part={part}"], cwd=ROOT,
                                  capture_output=True, text=True, timeout=RUN_LIMIT)
                for part in PARTS}
        outputs = {}
        for part, run in runs.items():
            log = folder / f"{name}_{part}.log"
            try:
                done = run.result()
            except subprocess.TimeoutExpired:
                raise LogicError(f"vvp {part} ran over {RUN_LIMIT} s") from None
            log.write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                raise LogicError(f"vvp {part} exited with {done.returncode}, see {log}")
            outputs[part] = done.stdout + done.stderr
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    spicerun.note(f"{name}: {compile_cpu:.1f} s of CPU to compile, {run_cpu:.1f} s to run {len(PARTS)} parts at once")
    return outputs


def combine(outputs):
    """(failures, cases, missed case names) summed over every part's output."""
    missing = [part for part in PARTS if part not in outputs]
    if missing:
        raise LogicError(f"no output from part {missing[0]}")
    failures, cases, missed = 0, 0, []
    for part in PARTS:
        found = parse_logic(outputs[part])
        if found[1] == 0:
            raise LogicError(f"part {part} ran no case")
        failures, cases, missed = failures + found[0], cases + found[1], missed + found[2]
    return failures, cases, missed


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("SIGNOFF_DIR is not set: run this bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise LogicError("no rtl/*.sv sources")

    failures, cases, missed = combine(simulate_parts(folder, "logic_tb", MODEL + rtl + [LOGIC_BENCH]))
    unknown = parse_reset(simulate(folder, "reset_tb", rtl + [RESET_BENCH]))

    for name in missed:
        spicerun.note(f"missed case: {name}")
    spicerun.figure("failures", failures)
    spicerun.figure("cases", cases)
    spicerun.figure("reset_unknown", unknown)


if __name__ == "__main__":
    spicerun.entry(main, "logic", LogicError)
