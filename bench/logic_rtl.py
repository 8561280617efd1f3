#!/usr/bin/env python3
"""Logic bench on the RTL around the ideal loop"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from leyrelock import logic, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
TESTBENCH = CASES / "ideal_loop_tb.sv"
TOP = "ideal_loop_tb"
PATTERN = "rtl_*.txt"
TIMEOUT = 300


class BenchError(RuntimeError):
    pass


def log(message):
    print(f"logic_rtl: {message}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def header(text):
    """Plusargs of the testbench from the script's `# testbench:` line, and the stop time among them."""
    lines = re.findall(r"^#\s*testbench:(.*)$", text, re.M)
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} '# testbench:' lines in the header, not one")
    plusargs = lines[0].split()
    stop = None
    for token in plusargs:
        match = re.fullmatch(r"\+([a-z_]+)=(\S+)", token)
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            raise BenchError(f"plusarg {token!r} is not +name=number") from None
        if match.group(1) == "stop_us":
            if stop is not None:
                raise BenchError("two stop times")
            stop = value
    if stop is None or stop <= 0:
        raise BenchError("no positive +stop_us in the header")
    return plusargs, stop


def tally(expected, text):
    """(name, passed, note) of every check expected or reported, and the failures among them."""
    seen = {}
    for name, ok in logic.results(text):
        seen[name] = seen.get(name, True) and ok
    found = [(name, ok, "") if name in expected else (name, False, "not in the script") for name, ok in seen.items()]
    found += [(name, False, "never reported") for name in expected if name not in seen]
    return found, sum(1 for _, ok, _ in found if not ok)


def problems(text, stop):
    """What keeps a case's log from counting: no stop line at its time, an unfinished script, host errors."""
    found = []
    match = re.search(r"^testbench stop at ([-0-9.]+) us", text, re.M)
    if match is None:
        found.append("no 'testbench stop' line")
    elif abs(float(match.group(1)) - stop) > 1e-3:
        found.append(f"testbench stopped at {match.group(1)} us, not {stop:g} us")
    if not re.search(r"^host done: \d+ checks", text, re.M):
        found.append("the script did not run to its end before the stop")
    found += [line.strip() for line in text.splitlines() if line.startswith("host error")]
    return found


def compile_logic(workdir):
    """Compile the host, the ideal-loop testbench and rtl/*.sv into one .vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    host = workdir / "cosim_top.sv"
    host.write_text(logic.HOST)
    vvp = workdir / "ideal_loop.vvp"
    vvp.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-Wno-timescale", "-s", TOP, "-o", str(vvp), str(host),
               str(TESTBENCH)] + [str(f) for f in logic.sources()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog ran past {TIMEOUT} s") from None
    (workdir / "compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def run_case(script, vvp, workdir):
    """Run one case script; return its (name, passed, note) checks and what went wrong, if anything."""
    text = script.read_text()
    expected = []
    try:
        expected = logic.checks(text)
        plusargs, stop = header(text)
        if not expected:
            raise BenchError("the script makes no check")
    except (BenchError, logic.LogicError) as error:
        return [(name, False, "the case did not run") for name in expected or [script.stem]], str(error)

    # Run the case in its own folder
    folder = workdir / script.stem
    folder.mkdir(parents=True, exist_ok=True)
    host = logic.write_script(script, folder)
    command = ["vvp", "-n", str(vvp), f"+script{host}", "+quiet", *plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True, errors="replace", timeout=TIMEOUT)
        output, status = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired as expired:
        output, status = expired.stdout or "", None
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
    (folder / f"{script.stem}.log").write_text(" ".join(command) + "\n" + output)

    # Fail every check of a run that broke
    found = problems(output, stop)
    if status is None:
        found.insert(0, f"vvp ran past {TIMEOUT} s")
    elif status != 0:
        found.insert(0, f"vvp exited {status}")
    if found:
        return [(name, False, "the case did not finish") for name in expected], "; ".join(found[:3])
    return tally(expected, output)[0], ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--only", nargs="*", help="run only these cases, by script name without .txt")
    args = parser.parse_args()

    try:
        workdir = sim.run_folder(args.workdir)
    except sim.SimError as error:
        sys.exit(f"logic_rtl: {error}")
    scripts = sorted(CASES.glob(PATTERN))
    if args.only:
        unknown = set(args.only) - {script.stem for script in scripts}
        if unknown:
            sys.exit(f"logic_rtl: no case {', '.join(sorted(unknown))}")
        scripts = [script for script in scripts if script.stem in args.only]
    if not scripts:
        sys.exit(f"logic_rtl: no case script {PATTERN} in {CASES}")

    # Compile once for every case
    log(f"{len(scripts)} cases around the ideal loop in {workdir}")
    try:
        vvp = compile_logic(workdir)
    except (BenchError, logic.LogicError) as error:
        sys.exit(f"logic_rtl: {error}")

    # Run the cases one after another
    failures = 0
    broken = []
    for script in scripts:
        log(f"case {script.stem}")
        before = cpu_seconds()
        found, problem = run_case(script, vvp, workdir)
        for name, ok, note in found:
            print(f"check {name} {'pass' if ok else 'fail'}{f' ({note})' if note else ''}", flush=True)
        failures += sum(1 for _, ok, _ in found if not ok)
        if problem:
            broken.append(f"{script.stem}: {problem}")
            log(f"case {script.stem} failed: {problem}")
        log(f"case {script.stem}: {sum(ok for _, ok, _ in found)} of {len(found)} checks passed, "
            f"{cpu_seconds() - before:.2f} s of CPU")

    print(f"cases = {len(scripts)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    if broken:
        sys.exit(f"logic_rtl: {len(broken)} cases did not run to their end: " + " | ".join(broken))


if __name__ == "__main__":
    main()
