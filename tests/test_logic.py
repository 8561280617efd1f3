import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from leyrelock import logic, model

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "logic" / "ideal_loop_tb.sv"


@pytest.fixture(scope="module")
def ideal_loop(tmp_path_factory):
    """The logic and its host around an ideal loop, compiled once."""
    folder = tmp_path_factory.mktemp("ideal_loop")
    host = folder / "host.sv"
    host.write_text(logic.HOST)
    vvp = folder / "ideal_loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "ideal_loop_tb", "-o", str(vvp), str(host),
                    str(TESTBENCH)] + [str(f) for f in logic.sources()], check=True)

    def run(script, *plusargs, stop_us=12):
        path = folder / f"script{len(list(folder.glob('*.host')))}.txt"
        path.write_text(script)
        compiled = logic.write_script(path, folder)
        result = subprocess.run(["vvp", "-n", str(vvp), f"+script{compiled}", f"+stop_us={stop_us}", "+quiet",
                                 *plusargs], capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        assert "testbench stop" in result.stdout
        print(result.stdout)
        return dict(logic.results(result.stdout)), result.stdout

    return run


def final_band(text):
    return int(re.search(r"testbench stop at \S+ us, band (\d+)", text).group(1))


# Script translation

def test_script_compiles_to_host_lines():
    text = """# comment
0.05 write CTRL enable,standby
0.1 read STATUS locked=1,err=0 first   # trailing comment
0.2 poll NDIV 16 1.5 second
0.3 hold BAND 0x1f 2 third
0.4 inject 3
0.5 phase 0.9
"""
    compiled, names = logic.compile_script(text)
    assert compiled.splitlines() == [
        "50000 0 0 255 3 0 write",
        "100000 1 3 17 1 0 first",
        "200000 2 1 255 16 1700000 second",
        "300000 3 2 255 31 2000000 third",
        "400000 4 0 0 3 0 inject",
        "500000 5 0 0 0 900000 phase",
    ]
    assert names == ["first", "second", "third"]


@pytest.mark.parametrize("line", [
    "0.1 read FOO 1 name",
    "0.1 read STATUS lockd=1 name",
    "0.1 read STATUS locked=2 name",
    "0.1 read STATUS locked=1",
    "0.1 poll STATUS locked=1 name",
    "0.1 write CTRL enable,bogus",
    "0.1 write NDIV ndiv",
    "x write CTRL 1",
    "0.1 jump CTRL 1",
    "0.1 hold STATUS locked=1 0.05 name",
])
def test_garbled_script_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.compile_script(line + "\n")


def test_script_rejects_repeated_names_and_times_going_back():
    with pytest.raises(logic.LogicError):
        logic.compile_script("0.1 read NDIV 16 same\n0.2 read NDIV 16 same\n")
    with pytest.raises(logic.LogicError):
        logic.compile_script("0.2 write CTRL 1\n0.1 write CTRL 0\n")


def test_results_read_checks_joined_to_progress_lines():
    log = ("Reference value :  1.0e-07check a.one pass at 0.1 us\r\n"
           "check a.two fail at 0.2 us (read 0x00)\nno check here\ncheck_x pass\n")
    assert logic.results(log) == [("a.one", True), ("a.two", False)]
    assert logic.results("") == []


def test_traces_and_phases_parse():
    log = ("trace 1.5000 band 24 ndiv 16 bias 1 osc 1 fast 0 preset 0 pump 1 pfd_rst 0 div_rst 0 locked 0\n"
           "phase 2.0000 -3.50\n")
    (line,) = logic.traces(log)
    assert line["time"] == pytest.approx(1.5e-6) and line["band"] == 24 and line["pump"] == "1"
    assert logic.phases(log) == [(pytest.approx(2e-6), pytest.approx(-3.5e-12))]


def test_cosim_block_names_every_output_once(tmp_path):
    script = tmp_path / "case.txt"
    script.write_text("0.1 write CTRL enable\n")
    block = logic.cosim_block(tmp_path / "logic.vvp", script, vdd=0.665)
    out = re.search(r"alogic_out \[[^\]]*\] \[([^\]]*)\]", block).group(1).split()
    assert out == logic.OUTPUTS and len(set(out)) == 23
    assert "out_high=0.6650" in block and "in_low=0.3325" in block
    assert (tmp_path / "case.host").read_text() == "100000 0 0 255 1 0 write\n"


# Compile and reset

def test_build_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", broken)
    (broken / "sync2.sv").write_text((broken / "sync2.sv").read_text().replace("q <= stage;", "q <= stage"))
    with pytest.raises(logic.LogicError):
        logic.build(tmp_path / "out", rtl=broken)


def test_randomise_sets_every_reg():
    text = "module m;\n  reg a;\n  reg [3:0] \\u_x.b ;\n  wire c;\nendmodule\n"
    randomised, count = logic.randomise(text, np.random.default_rng(1))
    assert count == 2
    assert re.search(r"reg a = 1'd[01];", randomised)
    assert re.search(r"reg \[3:0\] \\u_x\.b  = 4'd\d+;", randomised)
    with pytest.raises(logic.LogicError):
        logic.randomise("module m;\nendmodule\n", np.random.default_rng(1))


def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic.reset_test(tmp_path) == 0
    netlist = logic.reset_netlist(tmp_path)
    for seed in (11, 12):
        assert logic.reset_test(tmp_path, seed, netlist) == 0


def test_reset_test_finds_a_flop_without_reset(tmp_path):
    broken = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", broken)
    text = (broken / "sequencer.sv").read_text()
    text = text.replace("            bias_en <= 1'b0;\n", "", 1)
    (broken / "sequencer.sv").write_text(text)
    assert logic.reset_test(tmp_path, rtl=broken) >= 1


# Sequences around an ideal loop

COLD = """0.05 write CTRL enable
0.1 poll STATUS busy=1 0.5 busy
0.2 poll STATUS busy=0 7 search_done
0.2 read STATUS cal_err=0 no_cal_err
0.2 read BAND 24 band
5.8 poll STATUS locked=1,lost=0 4 locked
"""


def test_cold_start_finds_the_nearest_band_and_locks(ideal_loop):
    results, text = ideal_loop(COLD)
    assert results == {"busy": True, "search_done": True, "no_cal_err": True, "band": True, "locked": True}
    assert final_band(text) == 24


def test_faster_and_slower_oscillator_move_the_band_apart(ideal_loop):
    _, slow = ideal_loop(COLD, "+scale=0.975")
    _, fast = ideal_loop(COLD, "+scale=1.025")
    assert final_band(slow) > 24 > final_band(fast)


def test_ratio_writes(ideal_loop):
    script = COLD + """8.5 write NDIV 9
8.6 read NDIV 16 refused_9
8.6 read STATUS err=1,locked=1 err_9
8.7 write STATUS err
8.8 read STATUS err=0 cleared
8.8 write NDIV 17
8.9 read NDIV 16 refused_17
9.0 write NDIV 15
9.1 read NDIV 15 readback_15
9.1 poll STATUS busy=1 0.2 recalibrates
"""
    results, _ = ideal_loop(script, stop_us=10)
    assert all(results.values()) and len(results) == 11


def test_target_beyond_every_band_ends_in_cal_err(ideal_loop):
    script = """0.05 write CTRL enable
0.2 poll STATUS cal_err=1 7 cal_err
0.2 hold STATUS busy=0,locked=0 9 idle
"""
    results, text = ideal_loop(script, "+scale=0.7", stop_us=10)
    assert results == {"cal_err": True, "idle": True}
    assert "pump 1" not in text


def test_slow_oscillator_loses_lock(ideal_loop):
    results, _ = ideal_loop(COLD + "8.5 poll STATUS lost=1,locked=0 2 lost\n", "+stuck_us=8.3", stop_us=11)
    assert results["lost"]


def test_a_locked_loop_never_reports_lost(ideal_loop):
    results, _ = ideal_loop(COLD + "8.0 inject 30\n8.0 hold STATUS locked=1,lost=0 16 held\n", stop_us=17)
    assert results["held"]


def test_standby_clears_locked_and_relocks(ideal_loop):
    script = COLD + """8.0 write CTRL enable,standby
8.1 hold STATUS locked=0,lost=0 12 low
12.0 write NDIV 15
12.1 read BAND 24 band_kept
12.1 read STATUS busy=0,cal_err=0 held
12.2 write CTRL enable
12.3 poll STATUS busy=1 0.3 searching
12.3 poll STATUS locked=1 9 relocked
12.3 read BAND 21 band_15
"""
    results, _ = ideal_loop(script, stop_us=22)
    assert all(results.values()) and len(results) == 11


def test_stopped_reference_sets_ref_lost(ideal_loop):
    results, text = ideal_loop(COLD + "9.1 read STATUS ref_lost=1 ref_lost\n9.1 poll STATUS locked=1 4 again\n",
                               "+ref_stop_us=8.0", stop_us=14)
    assert results["ref_lost"] and results["again"]
    assert re.search(r"trace 8\.0[0-9]* .* locked 0", text)


def test_reference_stopping_three_times_keeps_the_band(ideal_loop):
    script = COLD + "9.1 hold STATUS busy=0,cal_err=0 13.5 no_search\n13.5 poll STATUS locked=1 3 again\n13.5 read BAND 24 kept\n"
    results, text = ideal_loop(script, "+ref_stop_us=8.0", "+ref_again_us=10.2", stop_us=18)
    assert results == {**{k: True for k in ("busy", "search_done", "no_cal_err", "band", "locked")},
                       "no_search": True, "again": True, "kept": True}
    assert not re.search(r"trace (9|1[0-7])\.[0-9]* .* fast 1", text)


def test_locked_stays_low_when_the_reference_returns(ideal_loop):
    _, text = ideal_loop(COLD, "+ref_stop_us=8.0", stop_us=10)
    assert re.search(r"trace 8\.0[0-9]* .* locked 0", text)
    assert not re.search(r"trace 9\.[0-9]* .* locked 1", text)


def test_stopped_fb_ends_in_cal_err_with_the_band_kept(ideal_loop):
    script = COLD + "8.1 poll STATUS lost=1 1 lost\n8.1 poll STATUS cal_err=1 6 cal_err\n8.1 read BAND 24 kept\n"
    results, _ = ideal_loop(script, "+fb_stop_us=8.0", stop_us=15)
    assert results == {**{k: True for k in ("busy", "search_done", "no_cal_err", "band", "locked")},
                       "lost": True, "cal_err": True, "kept": True}


# Checks of the bench

# Reference watchdog

WATCHDOG_TB = ROOT / "tests" / "cases" / "logic" / "watchdog_tb.sv"


def test_watchdog_quiet_for_every_fb_and_quick_on_a_stop(tmp_path):
    found, _ = logic.watchdog_test(tmp_path, WATCHDOG_TB)
    assert dict(found) == {name: True for name in ("ref_watchdog.quiet_in_lock", "ref_watchdog.quiet_free_running",
                                                    "ref_watchdog.stop_locked", "ref_watchdog.stop_locked_cleared",
                                                    "ref_watchdog.stop_slow_fb", "ref_watchdog.stop_slow_fb_cleared")}


def test_watchdog_test_finds_a_toggle_on_every_ref_edge(tmp_path):
    broken = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", broken)
    text = (broken / "leyrelock_logic.sv").read_text()
    assert "assign ref_toggle = ref_divider[1];" in text
    (broken / "leyrelock_logic.sv").write_text(text.replace("ref_divider[1];", "ref_divider[0];"))
    found = dict(logic.watchdog_test(tmp_path / "run", WATCHDOG_TB, rtl=broken)[0])
    assert not found["ref_watchdog.quiet_in_lock"]
    assert found["ref_watchdog.stop_locked"]


def test_watchdog_test_without_its_testbench_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.watchdog_test(tmp_path, tmp_path / "missing_tb.sv")


def bench_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Bands:
    def __init__(self, centres):
        self.bands = [[f] * 5 for f in centres]

    def frequency(self, band, vd):
        return self.bands[band][2]


def test_settled_finds_the_last_large_error():
    bench = bench_module()
    times = [k * 4e-9 for k in range(100)]
    errors = [30e-12 if k < 40 else 5e-12 for k in range(100)]
    assert bench.settled(list(zip(times, errors)), 0.0, 1e-6) == pytest.approx(39 * 4e-9)
    assert bench.settled(list(zip(times, [-e for e in errors])), 0.0, 1e-6) == pytest.approx(39 * 4e-9)
    assert bench.settled(list(zip(times, [30e-12] * 100)), 0.0, 1e-6) is None
    assert bench.settled(list(zip(times[:5], errors[:5])), 0.0, 1e-6) is None


def test_nearest_bands_take_the_closer_side():
    bench = bench_module()
    assert bench.nearest_bands(Bands([3.90e9, 3.97e9, 4.10e9]), 4.0e9) == {1}
    assert bench.nearest_bands(Bands([4.10e9, 3.97e9, 3.90e9]), 4.0e9) == {1}
    assert bench.nearest_bands(Bands([3.95e9, 4.05e9]), 4.0e9) == {0, 1}
    assert bench.nearest_bands(Bands([3.90e9, 4.0e9]), 4.0e9, scale=1.025) == {0}


def test_searched_band_is_the_band_when_the_pump_starts():
    bench = bench_module()
    log = ("trace 5.0 band 16 ndiv 16 bias 1 osc 1 fast 1 preset 1 pump 0 pfd_rst 1 div_rst 0 locked 0\n"
           "trace 5.7 band 19 ndiv 16 bias 1 osc 1 fast 0 preset 0 pump 1 pfd_rst 0 div_rst 0 locked 0\n")
    assert bench.searched_band(logic.traces(log)) == 19
    assert bench.searched_band(logic.traces(log), after=6e-6) is None
    assert bench.searched_band([]) is None


def test_small_steps_put_each_band_one_step_apart():
    bench = bench_module()
    params = model.Params.from_json(bench.PARAMS)
    table = bench.small_steps(params, 20e6)
    centres = [table.frequency(k, 0.0) for k in range(32)]
    assert centres[16] == pytest.approx(4.02e9)
    assert np.diff(centres) == pytest.approx([65e6] * 31)
    assert bench.nearest_bands(table, 4.0e9) == {16}
    assert table.kvco(16, 0.2) == pytest.approx(params.kvco(16, 0.2) * 4.02e9 / params.frequency(16, 0.0))


def trace_line(time_us, osc="1", pump="1", pfd_rst="0", locked="0"):
    return (f"trace {time_us:.4f} band 19 ndiv 16 bias 1 osc {osc} fast 0 preset 0 pump {pump} "
            f"pfd_rst {pfd_rst} div_rst 0 locked {locked}\n")


def test_writes_and_standby_pulses_follow_the_ctrl_writes():
    script = ("0.03 write CTRL enable,override\n"
              "0.50 read STATUS locked=0 start.unlocked\n"
              "5.000 write CTRL enable,standby\n"
              "5.100 write CTRL enable\n"
              "5.104 write CTRL enable,standby\n"
              "5.144 write NDIV 15\n"
              "5.200 write CTRL enable\n")
    found = logic.writes(script)
    assert [register for _, register, _ in found] == ["CTRL", "CTRL", "CTRL", "CTRL", "NDIV", "CTRL"]
    assert found[1] == (pytest.approx(5e-6), "CTRL", 3) and found[4][2] == 15
    # an NDIV write inside a pulse does not end it
    assert logic.standby_pulses(script) == [(pytest.approx(5.0e-6), pytest.approx(5.1e-6)),
                                            (pytest.approx(5.104e-6), pytest.approx(5.2e-6))]
    with pytest.raises(logic.LogicError, match="never cleared"):
        logic.standby_pulses("1.0 write CTRL enable,standby\n")
    with pytest.raises(logic.LogicError):
        logic.standby_pulses("1.0 write CTRL enable,sleep\n")


def test_stop_events_are_standby_set_enable_cleared_and_ratio_writes():
    script = ("0.03 write CTRL enable\n"
              "1.00 write CTRL enable,standby\n"
              "1.50 write CTRL enable,standby\n"
              "2.00 write CTRL enable\n"
              "3.00 write NDIV 9\n"
              "4.00 write NDIV 12\n"
              "5.00 write CTRL none\n"
              "6.00 write CTRL none\n")
    assert logic.stop_events(script) == [pytest.approx(1e-6), pytest.approx(4e-6), pytest.approx(5e-6)]
    assert logic.stop_events("0.03 write CTRL enable\n") == []


def test_stopped_in_standby_reads_each_pulse_after_the_latency():
    bench = bench_module()
    script = "1.000 write CTRL enable,standby\n1.100 write CTRL enable\n1.110 write CTRL enable,standby\n" \
             "1.200 write CTRL enable\n"
    good = logic.traces(trace_line(0.5) + trace_line(1.009, osc="0", pump="0", pfd_rst="1")
                        + trace_line(1.109, pump="0", pfd_rst="1")
                        + trace_line(1.121, osc="0", pump="0", pfd_rst="1") + trace_line(1.3))
    assert [ok for ok, _ in bench.stopped_in_standby(good, script)] == [True, True]
    # the ring kept on through the second pulse, then the pump started inside it
    late = logic.traces(trace_line(0.5) + trace_line(1.009, osc="0", pump="0", pfd_rst="1")
                        + trace_line(1.109, pump="0", pfd_rst="1") + trace_line(1.141)
                        + trace_line(1.145, osc="0", pump="0", pfd_rst="1"))
    assert [ok for ok, _ in bench.stopped_in_standby(late, script)] == [True, False]
    # no trace line before the first pulse says nothing of its state
    assert not bench.stopped_in_standby(logic.traces(trace_line(1.3)), script)[0][0]
    with pytest.raises(logic.LogicError, match="latency"):
        bench.stopped_in_standby(good, "1.000 write CTRL enable,standby\n1.010 write CTRL enable\n")


def test_falls_together_needs_locked_and_the_pump_to_fall_on_one_edge():
    bench = bench_module()
    same = logic.traces(trace_line(4.0, locked="1") + trace_line(5.009, osc="0", pump="0", pfd_rst="1")
                        + trace_line(5.009, osc="0", pump="0", pfd_rst="1", locked="0"))
    assert bench.falls_together(same, 5e-6)[0]
    late = logic.traces(trace_line(4.0, locked="1") + trace_line(5.009, osc="0", pump="0", pfd_rst="1",
                                                                    locked="1")
                        + trace_line(5.013, osc="0", pump="0", pfd_rst="1"))
    assert not bench.falls_together(late, 5e-6)[0]
    # locked falling first is no better than falling late
    early = logic.traces(trace_line(4.0, locked="1") + trace_line(4.996) + trace_line(5.009, pump="0"))
    assert not bench.falls_together(early, 5e-6)[0]
    assert not bench.falls_together(logic.traces(trace_line(4.0)), 5e-6)[0]
    assert not bench.falls_together(logic.traces(trace_line(4.0, locked="1")), 5e-6)[0]


def test_settled_lines_keep_the_last_line_of_each_instant():
    bench = bench_module()
    lines = logic.traces(trace_line(1.0, locked="1") + trace_line(2.0, pump="0", locked="1")
                         + trace_line(2.0, pump="0") + trace_line(3.0, pump="0", locked="1"))
    kept = bench.settled_lines(lines)
    assert [line["time"] for line in kept] == [pytest.approx(1e-6), pytest.approx(2e-6), pytest.approx(3e-6)]
    assert kept[1]["locked"] == "0" and kept[2]["locked"] == "1"
    assert bench.settled_lines([]) == []
