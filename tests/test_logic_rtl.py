import importlib.util
import re
from pathlib import Path

import pytest

from leyrelock import logic

ROOT = Path(__file__).resolve().parent.parent


def bench_module():
    spec = importlib.util.spec_from_file_location("logic_rtl_bench", ROOT / "bench" / "logic_rtl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = bench_module()

SCRIPT = """# Two checks around the ideal loop
# testbench: +stop_us=11 +stuck_us=8.3
0.05 write CTRL enable
0.20 poll STATUS busy=0 7 case.search_done
8.30 poll STATUS lost=1 2 case.lost
"""

LOG = """check case.search_done pass at 5.772 us (read 0x00)
check case.lost fail at 10.304 us (read 0x01, want 0x02 of mask 0x02)
host done: 2 checks, 1 failed
testbench stop at 11.000 us, band 24, ndiv 16, locked 0
"""


# Header of a case script

def test_header_gives_plusargs_and_stop_time():
    assert bench.header(SCRIPT) == (["+stop_us=11", "+stuck_us=8.3"], 11.0)


@pytest.mark.parametrize("text", [
    "0.05 write CTRL enable\n",
    "# testbench: +stuck_us=8.3\n",
    "# testbench: +stop_us=0\n",
    "# testbench: +stop_us=ten\n",
    "# testbench: stop_us=10\n",
    "# testbench: +stop_us=10 +quiet\n",
    "# testbench: +stop_us=10 +stop_us=12\n",
    "# testbench: +stop_us=10\n# testbench: +scale=0.7\n",
])
def test_missing_or_garbled_header_fails(text):
    with pytest.raises(bench.BenchError):
        bench.header(text)


def test_every_case_script_reads_and_ends_before_its_stop():
    scripts = sorted(bench.CASES.glob(bench.PATTERN))
    assert len(scripts) >= 9
    for script in scripts:
        text = script.read_text()
        _, stop = bench.header(text)
        compiled, names = logic.compile_script(text)
        assert names, script.name
        last = max(max(int(at), int(limit)) for at, _, _, _, _, limit, _ in
                   (line.split() for line in compiled.splitlines()))
        assert last < stop * 1e6, script.name


# Counting the checks of a log

def test_tally_known_answer():
    found, failures = bench.tally(logic.checks(SCRIPT), LOG)
    assert found == [("case.search_done", True, ""), ("case.lost", False, "")]
    assert failures == 1
    assert bench.problems(LOG, 11.0) == []


def test_check_never_reported_is_a_failure():
    log = LOG.replace("check case.lost fail", "no check")
    found, failures = bench.tally(logic.checks(SCRIPT), log)
    assert ("case.lost", False, "never reported") in found
    assert failures == 1
    assert bench.tally(["a.one", "a.two"], "") == ([("a.one", False, "never reported"),
                                                   ("a.two", False, "never reported")], 2)


def test_repeated_or_unexpected_check_fails():
    log = LOG + "check case.search_done fail at 11 us\ncheck case.other pass at 11 us\n"
    found, failures = bench.tally(logic.checks(SCRIPT), log)
    assert dict((name, ok) for name, ok, _ in found) == {"case.search_done": False, "case.lost": False,
                                                         "case.other": False}
    assert failures == 3


@pytest.mark.parametrize("log, problem", [
    (LOG.replace("testbench stop", "stop"), "no 'testbench stop'"),
    (LOG.replace("at 11.000 us", "at 9.000 us"), "stopped at 9.000 us"),
    (LOG.replace("host done", "host busy"), "did not run to its end"),
    (LOG + "host error: operation 7\n", "host error"),
    ("", "no 'testbench stop'"),
])
def test_unfinished_log_is_a_problem(log, problem):
    assert any(problem in line for line in bench.problems(log, 11.0))


# Runs in Icarus

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_rtl")
    return bench.compile_logic(folder), folder


def test_case_script_runs_to_its_checks(compiled):
    vvp, folder = compiled
    found, problem = bench.run_case(bench.CASES / "rtl_cold_start_n16.txt", vvp, folder)
    assert problem == ""
    assert found and all(ok for _, ok, _ in found)


def test_stop_before_the_script_ends_fails_every_check(compiled, tmp_path):
    vvp, folder = compiled
    script = tmp_path / "rtl_short.txt"
    script.write_text((bench.CASES / "rtl_cold_start_n16.txt").read_text().replace("+stop_us=10", "+stop_us=6"))
    found, problem = bench.run_case(script, vvp, folder)
    assert "did not run to its end" in problem
    assert found and not any(ok for _, ok, _ in found)


def test_garbled_script_fails_without_running(compiled, tmp_path):
    vvp, folder = compiled
    script = tmp_path / "rtl_garbled.txt"
    script.write_text("# testbench: +stop_us=5\n0.05 read STATUS lockd=1 case.locked\n")
    found, problem = bench.run_case(script, vvp, folder)
    assert problem and found == [("rtl_garbled", False, "the case did not run")]


def test_time_out_fails_every_check(compiled, tmp_path, monkeypatch):
    vvp, folder = compiled
    script = tmp_path / "rtl_long.txt"
    script.write_text("# testbench: +stop_us=100000\n0.05 write CTRL enable\n0.20 read STATUS busy=1 case.busy\n")
    monkeypatch.setattr(bench, "TIMEOUT", 0.2)
    found, problem = bench.run_case(script, vvp, folder)
    assert re.search(r"ran past 0\.2 s", problem)
    assert found == [("case.busy", False, "the case did not finish")]


def test_missing_simulator_stops_the_compile(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.compile_logic(tmp_path)


def test_compile_error_stops_the_bench(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module ideal_loop_tb;\n  wire a\nendmodule\n")
    monkeypatch.setattr(bench, "TESTBENCH", broken)
    with pytest.raises(bench.BenchError, match="iverilog failed"):
        bench.compile_logic(tmp_path)
