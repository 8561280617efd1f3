"""Control logic in d_cosim

The logic in rtl/ runs inside ngspice through d_cosim and Icarus, wrapped in a
host that plays a script of register-bus operations on ref edges and prints
one line per check: ``check NAME pass`` or ``check NAME fail (...)``.

Script format, one operation a line, ``#`` starting a comment:

    TIME write REG VALUE
    TIME read  REG EXPECT NAME
    TIME poll  REG EXPECT WITHIN NAME
    TIME hold  REG EXPECT UNTIL NAME
    TIME inject COUNT
    TIME phase UNTIL

TIME, WITHIN and UNTIL are in microseconds. The host runs the lines in order,
each on the first ref cycle at or after its time, so a poll or hold delays the
lines after it. REG is CTRL, NDIV, BAND or STATUS. VALUE is a number or a list
of bit names joined by commas (``enable,standby``; ``none`` for 0). EXPECT is a
number for the whole register, or FIELD=VALUE pairs joined by commas that
compare only those bits (``locked=1,lost=0``). ``read`` checks once, ``poll``
reads every cycle until the value matches and fails if WITHIN passes first,
and ``hold`` reads every cycle until UNTIL and fails on the first mismatch.
``inject`` makes the next COUNT lock-detector window boundaries, every other
one, read the fb counter one edge short, as an fb edge landing just after the
ref sampling instant would. ``phase`` prints the phase error of every fb edge
(fb lagging ref is positive) until UNTIL, without holding up the lines after it.

The host also prints a ``trace`` line whenever a control output changes.
"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# Output nets of the logic, in the order of the d_cosim output vector
OUTPUTS = (["bias_en", "osc_en", "band_fast", "pump_en", "preset", "pfd_rst", "div_rst"]
           + [f"band{k}" for k in range(5)] + [f"ndiv{k}" for k in range(5)]
           + [f"icp{k}" for k in range(5)] + ["locked"])

REGISTERS = {"CTRL": 0, "NDIV": 1, "BAND": 2, "STATUS": 3}
FIELDS = {
    "CTRL": {"enable": (0, 1), "standby": (1, 1), "override": (2, 1), "recal": (3, 1)},
    "NDIV": {"ndiv": (0, 5)},
    "BAND": {"band": (0, 5)},
    "STATUS": {"locked": (0, 1), "lost": (1, 1), "cal_err": (2, 1), "busy": (3, 1),
               "err": (4, 1), "ref_lost": (5, 1)},
}
OPERATIONS = {"write": 0, "read": 1, "poll": 2, "hold": 3, "inject": 4, "phase": 5}

HOST = r"""// Script host around the logic
`timescale 1ps/1ps

module cosim_top (
    input  wire ref_clk,
    input  wire fb,
    output wire bias_en, osc_en, band_fast, pump_en, preset, pfd_rst, div_rst,
    output wire band0, band1, band2, band3, band4,
    output wire ndiv0, ndiv1, ndiv2, ndiv3, ndiv4,
    output wire icp0, icp1, icp2, icp3, icp4,
    output wire locked
);

    reg        rst_n = 1'b1;
    reg        sel = 1'b0, write = 1'b0;
    reg [1:0]  addr = 2'd0;
    reg [7:0]  wdata = 8'd0;
    wire [7:0] rdata;
    wire [4:0] band, ndiv, icp;

    leyrelock_logic dut (
        .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n),
        .bus_sel(sel), .bus_write(write), .bus_addr(addr), .bus_wdata(wdata), .bus_rdata(rdata),
        .bias_en(bias_en), .osc_en(osc_en), .band(band), .band_fast(band_fast), .ndiv(ndiv),
        .icp(icp), .pump_en(pump_en), .preset(preset), .pfd_rst(pfd_rst), .div_rst(div_rst),
        .locked(locked)
    );

    assign {band4, band3, band2, band1, band0} = band;
    assign {ndiv4, ndiv3, ndiv2, ndiv1, ndiv0} = ndiv;
    assign {icp4, icp3, icp2, icp1, icp0} = icp;

    integer    fd, fields, checks, failures;
    reg [63:0] at, limit;
    integer    op, register, mask, value;
    reg [8*1024-1:0] name;
    reg [7:0]  data;
    reg        matched;
    integer    inject_left;
    reg        inject_this;
    reg [9:0]  short_count;
    reg [9:0]  short_gray;
    reg [63:0] phase_until;
    realtime   ref_edge, fb_edge, error;

    // Trace the control outputs
    always @(band or ndiv or bias_en or osc_en or band_fast or pump_en or preset or pfd_rst or div_rst or locked)
        $display("trace %0.4f band %0d ndiv %0d bias %0b osc %0b fast %0b preset %0b pump %0b pfd_rst %0b div_rst %0b locked %0b",
                 $realtime / 1e6, band, ndiv, bias_en, osc_en, band_fast, preset, pump_en, pfd_rst, div_rst, locked);

    // Phase error of each fb edge against the nearest ref edge
    always @(posedge ref_clk)
        ref_edge = $realtime;

    always @(posedge fb) begin
        fb_edge = $realtime;
        if ($time < phase_until) begin
            error = fb_edge - ref_edge;
            if (error > 2000.0)
                error = error - 4000.0;
            $display("phase %0.4f %0.2f", fb_edge / 1e6, error);
        end
    end

    // Bus cycles, driven on the falling edge so the logic samples stable inputs
    task bus_write(input integer register, input integer value);
        begin
            @(negedge ref_clk);
            sel = 1'b1; write = 1'b1; addr = register; wdata = value;
            @(negedge ref_clk);
            sel = 1'b0; write = 1'b0;
        end
    endtask

    task bus_read(input integer register, output reg [7:0] result);
        begin
            @(negedge ref_clk);
            sel = 1'b1; write = 1'b0; addr = register;
            @(negedge ref_clk);
            sel = 1'b0;
            result = rdata;
        end
    endtask

    task report(input reg ok);
        begin
            checks = checks + 1;
            if (ok) begin
                $display("check %0s pass at %0.3f us (read 0x%02h)", name, $realtime / 1e6, data);
            end else begin
                failures = failures + 1;
                $display("check %0s fail at %0.3f us (read 0x%02h, want 0x%02h of mask 0x%02h)",
                         name, $realtime / 1e6, data, value, mask);
            end
        end
    endtask

    // Count error: read the fb counter one edge short at every other window boundary
    always @(negedge ref_clk) begin
        if (inject_left > 0 && dut.u_lock.boundary) begin
            inject_this = !inject_this;
            if (inject_this) begin
                short_count = dut.u_sampler.sample - 1'b1;
                short_gray = short_count ^ (short_count >> 1);
                force dut.u_sampler.gray_sync = short_gray;
            end
            inject_left = inject_left - 1;
        end else begin
            release dut.u_sampler.gray_sync;
        end
    end

    initial begin
        checks = 0;
        failures = 0;
        phase_until = 0;
        ref_edge = 0.0;
        inject_left = 0;
        inject_this = 1'b0;
        if (!$value$plusargs("script%s", name)) begin
            $display("host error: no +script argument");
            $finish;
        end
        fd = $fopen(name, "r");
        if (fd == 0) begin
            $display("host error: cannot open %0s", name);
            $finish;
        end

        // Assert reset with an edge, since flops see no level at time zero
        #1 rst_n = 1'b0;

        // Hold reset over the first few ref edges, then let the synchronisers release it
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        forever begin
            fields = $fscanf(fd, "%d %d %d %d %d %d %s\n", at, op, register, mask, value, limit, name);
            if (fields != 7) begin
                $display("host done: %0d checks, %0d failed", checks, failures);
                $fclose(fd);
                forever @(posedge ref_clk);
            end
            if ($time < at)
                #(at - $time);
            case (op)
                0: bus_write(register, value);
                1: begin
                    bus_read(register, data);
                    report((data & mask) == value);
                end
                2: begin
                    matched = 1'b0;
                    while (!matched && $time < limit) begin
                        bus_read(register, data);
                        matched = (data & mask) == value;
                    end
                    report(matched);
                end
                3: begin
                    matched = 1'b1;
                    while (matched && $time < limit) begin
                        bus_read(register, data);
                        matched = (data & mask) == value;
                    end
                    report(matched);
                end
                4: inject_left = value;
                5: phase_until = limit;
                default: $display("host error: operation %0d", op);
            endcase
        end
    end

endmodule
"""


class LogicError(RuntimeError):
    pass


def sources(rtl=None):
    folder = Path(rtl or RTL)
    files = sorted(folder.glob("*.sv"))
    if not files:
        raise LogicError(f"no SystemVerilog under {folder}")
    return files


def build(workdir, rtl=None):
    """Compile the host and rtl/*.sv into a .vvp for d_cosim; any compile error raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    host = workdir / "cosim_top.sv"
    host.write_text(HOST)
    vvp = workdir / "logic.vvp"
    # The host goes first, so its timescale covers the logic as well
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "cosim_top", "-o", str(vvp),
               str(host)] + [str(f) for f in sources(rtl)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise LogicError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return vvp


def parse_value(register, token):
    """A number, or bit names of the register joined by commas."""
    if re.fullmatch(r"(0x[0-9a-fA-F]+|\d+)", token):
        return int(token, 0)
    if token == "none":
        return 0
    value = 0
    for field in token.split(","):
        if field not in FIELDS[register]:
            raise LogicError(f"{register} has no bit {field}")
        bit, width = FIELDS[register][field]
        if width != 1:
            raise LogicError(f"{register}.{field} needs a number")
        value |= 1 << bit
    return value


def parse_expect(register, token):
    """(mask, value) of a whole number or of FIELD=VALUE pairs."""
    if re.fullmatch(r"(0x[0-9a-fA-F]+|\d+)", token):
        return 0xFF, int(token, 0)
    mask = value = 0
    for pair in token.split(","):
        field, _, number = pair.partition("=")
        if field not in FIELDS[register] or not number:
            raise LogicError(f"bad field {pair!r} of {register}")
        bit, width = FIELDS[register][field]
        number = int(number, 0)
        if number >= 1 << width:
            raise LogicError(f"{pair!r} does not fit {width} bits")
        mask |= ((1 << width) - 1) << bit
        value |= number << bit
    return mask, value


def compile_script(text):
    """Translate a script into the host's numeric lines (times in ps)."""
    lines = []
    names = set()
    last = 0
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        try:
            at = round(float(line[0]) * 1e6)
            op = line[1]
            if at < last:
                raise LogicError("times must not go back")
            last = at
            if op == "inject":
                if len(line) != 3:
                    raise LogicError("inject takes a count")
                lines.append(f"{at} 4 0 0 {int(line[2])} 0 inject")
                continue
            if op == "phase":
                if len(line) != 3:
                    raise LogicError("phase takes an end time")
                until = round(float(line[2]) * 1e6)
                if until <= at:
                    raise LogicError("phase ends before it starts")
                lines.append(f"{at} 5 0 0 0 {until} phase")
                continue
            register = line[2]
            if register not in REGISTERS or op not in OPERATIONS:
                raise LogicError(f"unknown {op} {register}")
            address = REGISTERS[register]
            if op == "write":
                if len(line) != 4:
                    raise LogicError("write takes a register and a value")
                lines.append(f"{at} 0 {address} 255 {parse_value(register, line[3])} 0 write")
                continue
            mask, value = parse_expect(register, line[3])
            if op == "read":
                if len(line) != 5:
                    raise LogicError("read takes a register, a value and a name")
                limit, name = 0, line[4]
            else:
                if len(line) != 6:
                    raise LogicError(f"{op} takes a register, a value, a time and a name")
                span = round(float(line[4]) * 1e6)
                limit, name = (at + span if op == "poll" else span), line[5]
                if limit <= at:
                    raise LogicError(f"{op} ends before it starts")
            if not re.fullmatch(r"[A-Za-z0-9_.-]+", name) or name in names:
                raise LogicError(f"check name {name!r} is not a new word")
            names.add(name)
            lines.append(f"{at} {OPERATIONS[op]} {address} {mask} {value} {limit} {name}")
        except (IndexError, ValueError, LogicError) as exc:
            raise LogicError(f"script line {number}: {raw.strip()!r}: {exc}") from exc
    return "\n".join(lines) + "\n", sorted(names)


def checks(text):
    """Names of the checks that a script makes."""
    return compile_script(text)[1]


def writes(text):
    """(time_s, register, value) of every write of a script, in order."""
    found = []
    names = {address: name for name, address in REGISTERS.items()}
    for line in compile_script(text)[0].splitlines():
        at, op, address, _, value, *_ = line.split()
        if int(op) == OPERATIONS["write"]:
            found.append((int(at) * 1e-12, names[int(address)], int(value)))
    return found


def standby_pulses(text):
    """(set, clear) times in s of every standby pulse that a script's CTRL writes make."""
    bit = 1 << FIELDS["CTRL"]["standby"][0]
    pulses, since = [], None
    for at, register, value in writes(text):
        if register != "CTRL":
            continue
        if value & bit and since is None:
            since = at
        elif not value & bit and since is not None:
            pulses.append((since, at))
            since = None
    if since is not None:
        raise LogicError(f"the standby set at {since * 1e6:.3f} us is never cleared")
    return pulses


def stop_events(text):
    """Times in s of the writes that stop a running loop: standby set, enable cleared, a ratio of 10 to 16."""
    enable, standby = 1 << FIELDS["CTRL"]["enable"][0], 1 << FIELDS["CTRL"]["standby"][0]
    events, last = [], 0
    for at, register, value in writes(text):
        if register == "CTRL":
            if (last & enable and not value & enable) or (value & standby and not last & standby):
                events.append(at)
            last = value
        elif register == "NDIV" and 10 <= value <= 16:
            events.append(at)
    return events


def write_script(script, workdir):
    """Compile a script file into the host's form beside the run, and return its path."""
    script = Path(script)
    compiled, _ = compile_script(script.read_text())
    target = Path(workdir) / (script.stem + ".host")
    target.write_text(compiled)
    return target


def cosim_block(vvp, script, *, vdd=0.7, edge=20e-12):
    """ngspice lines that put the logic between `ref`/`fb` and the control nets.

    `script` is a script file in the format above; it is compiled beside the
    .vvp. The nets swing from 0 to vdd (V), the supply of the deck. Every
    bridge and the d_cosim output have their delays set.
    """
    vvp = Path(vvp).resolve()
    host = write_script(script, vvp.parent).resolve()
    digital = " ".join(f"{net}_logic" for net in OUTPUTS)
    analog = " ".join(OUTPUTS)
    half = f"{vdd / 2:.4f}"
    return "\n".join([
        "* control logic in d_cosim",
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        "alogic_in [ref fb] [ref_logic fb_logic] logic_in",
        f'.model logic_sim d_cosim(simulation="ivlng" delay=1p sim_args=["{vvp}" "+script{host}"])',
        f"alogic [ref_logic fb_logic] [{digital}] logic_sim",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={half} "
        f"input_load=1f t_rise={edge:g} t_fall={edge:g})",
        f"alogic_out [{digital}] [{analog}] logic_out",
        "",
    ])


def traces(log_text):
    """(time_s, band, locked, pump) of every trace line in a log."""
    found = []
    for match in re.finditer(r"(?<![A-Za-z_])trace (\S+) band (\d+) ndiv (\d+) bias (\S) osc (\S) fast (\S) "
                             r"preset (\S) pump (\S) pfd_rst (\S) div_rst (\S) locked (\S)", log_text):
        time, band, ndiv, bias, osc, fast, preset, pump, pfd_rst, div_rst, locked = match.groups()
        found.append({"time": float(time) * 1e-6, "band": int(band), "ndiv": int(ndiv), "osc": osc,
                      "fast": fast, "preset": preset, "pump": pump, "pfd_rst": pfd_rst,
                      "div_rst": div_rst, "locked": locked})
    return found


def phases(log_text):
    """(time_s, error_s) of every phase line in a log."""
    return [(float(t) * 1e-6, float(e) * 1e-12)
            for t, e in re.findall(r"(?<![A-Za-z_])phase ([-0-9.]+) ([-0-9.]+)", log_text)]


def results(log_text):
    """(name, passed) of every check line in a log, in order."""
    # ngspice's progress lines end in a carriage return, so a check can share a line
    return [(match.group(1), match.group(2) == "pass")
            for match in re.finditer(r"(?<![A-Za-z_])check (\S+) (pass|fail)\b", log_text)]


RESET_TB = r"""// Reset from a random state
`timescale 1ps/1ps

module reset_tb;

    reg        ref_clk = 1'b0, fb = 1'b0, rst_n = 1'b1;
    wire [7:0] rdata;
    wire [4:0] band, ndiv, icp;
    wire       bias_en, osc_en, band_fast, pump_en, preset, pfd_rst, div_rst, locked;
    integer    unknown = 0;

    leyrelock_logic dut (
        .ref_clk(ref_clk), .fb(fb), .rst_n(rst_n),
        .bus_sel(1'b0), .bus_write(1'b0), .bus_addr(2'd0), .bus_wdata(8'd0), .bus_rdata(rdata),
        .bias_en(bias_en), .osc_en(osc_en), .band(band), .band_fast(band_fast), .ndiv(ndiv),
        .icp(icp), .pump_en(pump_en), .preset(preset), .pfd_rst(pfd_rst), .div_rst(div_rst),
        .locked(locked)
    );

    wire [37:0] outputs = {rdata, band, ndiv, icp, bias_en, osc_en, band_fast, pump_en, preset,
                           pfd_rst, div_rst, locked};
    reg  [37:0] seen = 38'd0;

    // Unrelated clocks in both domains
    always #2000 ref_clk = !ref_clk;
    always #1730 fb = !fb;

    task look(input [8*16-1:0] when);
        integer index;
        begin
            for (index = 0; index < 38; index = index + 1)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !seen[index]) begin
                    seen[index] = 1'b1;
                    unknown = unknown + 1;
                    $display("unknown output bit %0d %0s", index, when);
                end
        end
    endtask

    initial begin
        #10000 rst_n = 1'b0;
        #20000 look("in reset");
        rst_n = 1'b1;
        #30000 look("after reset");
        #1000000 look("after 1 us");
        $display("unknowns = %0d", unknown);
        $finish;
    end

endmodule
"""


def reset_netlist(workdir, rtl=None):
    """Flatten the logic with Yosys into one Verilog module, for the reset test."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "logic_flat.v"
    files = " ".join(str(f) for f in sources(rtl))
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_slang {files}; hierarchy -top leyrelock_logic; proc; flatten; "
                              f"opt_clean; write_verilog -noattr {netlist}"],
        capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise LogicError(f"yosys failed:\n{result.stdout}{result.stderr}")
    return netlist


REG = re.compile(r"^(\s*reg\s+)(\[(\d+):(\d+)\]\s+)?(\\\S+ |[A-Za-z_][A-Za-z0-9_$]*);\s*$")


def randomise(netlist_text, rng):
    """Give every reg of a flat netlist a random initial value; return (text, count)."""
    lines = []
    count = 0
    for line in netlist_text.splitlines():
        match = REG.match(line)
        if match:
            width = abs(int(match.group(3)) - int(match.group(4))) + 1 if match.group(2) else 1
            value = int(rng.integers(0, 1 << min(width, 62))) if width <= 62 else 0
            line = f"{match.group(1)}{match.group(2) or ''}{match.group(5)} = {width}'d{value};"
            count += 1
        lines.append(line)
    if count == 0:
        raise LogicError("no reg found in the flat netlist")
    return "\n".join(lines) + "\n", count


def reset_test(workdir, seed=None, netlist=None, rtl=None):
    """Unknown output bits after reset: from random flops (seed), or from the RTL's x state (None)."""
    import numpy as np

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tb = workdir / "reset_tb.sv"
    tb.write_text(RESET_TB)
    if seed is None:
        design = [str(f) for f in sources(rtl)]
        name = "reset_x"
    else:
        text, _ = randomise(Path(netlist or reset_netlist(workdir, rtl)).read_text(),
                            np.random.default_rng(seed))
        flat = workdir / f"logic_seed{seed}.v"
        flat.write_text(text)
        design = [str(flat)]
        name = f"reset_seed{seed}"
    vvp = workdir / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "reset_tb", "-o", str(vvp),
                             str(tb)] + design, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on the reset test:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^unknowns = (\d+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise LogicError(f"reset test {name} did not finish:\n{result.stdout[-2000:]}{result.stderr}")
    return int(match.group(1))


def watchdog_test(workdir, testbench, rtl=None):
    """Run the watchdog testbench on the logic; return its (name, passed) checks and its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "watchdog.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "watchdog_tb", "-o", str(vvp),
                             str(testbench)] + [str(f) for f in sources(rtl)], capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on the watchdog test:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    (workdir / "watchdog.log").write_text(text)
    found = results(text)
    if result.returncode != 0 or not re.search(r"^watchdog done: \d+ checks", text, re.M) or not found:
        raise LogicError(f"watchdog test did not finish:\n{text[-2000:]}")
    return found, text
