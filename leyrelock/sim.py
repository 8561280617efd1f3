"""ngspice runner for the benches"""

import os
import queue
import re
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from leyrelock import netlist

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"

# Leaf blocks in the order signoff lists them; parents come after
LEAVES = ["pfd", "cp_servo", "cmfb_amp", "lf", "delay_cell", "v2i", "band_dac",
          "cml2cmos", "tspc_dff", "tspc_sync", "tspc_and", "tspc_and3", "bias"]
PARENTS = ["cp", "vco", "div", "pll"]

CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rscale=1.0, cscale=1.0, wire=1),
    "ss": dict(process="SS", vdd=0.665, temp=125, rscale=1.2, cscale=1.2, wire=1),
    "ff": dict(process="FF", vdd=0.735, temp=-40, rscale=0.8, cscale=0.8, wire=1),
}

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


# Hold every node to ground through 10 GOhm, since at ff and -40 C the bias core and the
# divider's dynamic nodes otherwise defeat gmin and source stepping at the operating point
CONVERGENCE = ".option rshunt=1e10 gmin=1e-11"

# Bench-only Verilog-A that bounds the time step, connected to no block
STEP_WINDOW_SOURCE = ROOT / "bench" / "step_window.va"
STEP_WINDOW_OSDI = ROOT / "build" / "bench" / "step_window.osdi"

KIT_CELLS = ["INVx2_ASAP7_75t_R"]
KIT_NETLIST = f"{PDK_ROOT}/asap7/netlist/asap7sc7p5t_28_R.sp"


class SimError(RuntimeError):
    pass


def run_folder(workdir=None):
    """Run folder of a bench with no corner: the one given, else signoff's, made if missing."""
    folder = workdir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimError("give --workdir, or run under signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class Corner:
    """Corner of a run: from signoff's environment, or a named development corner."""

    def __init__(self, dev=None, workdir=None):
        if dev is None:
            for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
                if not os.environ.get(key):
                    raise SimError(f"{key} is not set; run under signoff, or pass a development corner")
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = [os.environ["SIGNOFF_HEADER"]]
            self.cells = [os.environ["SIGNOFF_NETLIST"]]
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.rscale = float(os.environ.get("SIGNOFF_RSCALE", "nan"))
            self.cscale = float(os.environ.get("SIGNOFF_CSCALE", "nan"))
            self.wire = float(os.environ.get("SIGNOFF_WIRE", "nan"))
            self.seed = os.environ.get("SIGNOFF_SEED") or None
        else:
            name, _, temp = dev.partition("@")
            spec = dict(CORNERS[name])
            if temp:
                spec["temp"] = float(temp)
            self.name = name
            self.vdd, self.temp = spec["vdd"], spec["temp"]
            self.rscale, self.cscale, self.wire = spec["rscale"], spec["cscale"], spec["wire"]
            self.seed = None
            self.workdir = Path(workdir).resolve() if workdir else ROOT / "build" / "dev" / dev
            header = self.workdir / "header.spice"
            self.workdir.mkdir(parents=True, exist_ok=True)
            header.write_text(
                f"* development corner {dev}\n"
                f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{spec['process']}.pm\n"
                f".temp {self.temp}\n.param vdd={self.vdd}\n"
                f".param rscale={self.rscale}\n.param cscale={self.cscale}\n.param wire={self.wire}\n")
            self.header = [str(header)]
            self.cells = [str(SPICE / f"{leaf}.sp") for leaf in LEAVES if (SPICE / f"{leaf}.sp").exists()]
            kit = self.workdir / "kit_cells.spice"
            kit.write_text(kit_cells(KIT_CELLS))
            self.cells.append(str(kit))
        self.workdir.mkdir(parents=True, exist_ok=True)

    def at_own_conditions(self):
        """True unless the run's supply or temperature is moved off its corner's own, as at a crossing."""
        own = CORNERS.get(self.name)
        if own is None:
            return True
        return abs(self.vdd - own["vdd"]) < 1e-6 and abs(self.temp - own["temp"]) < 1e-6

    def netlists(self, parents=PARENTS):
        """Cell and parent files as written, with every split instance."""
        return self.cells + [str(SPICE / f"{p}.sp") for p in parents if (SPICE / f"{p}.sp").exists()]

    def includes(self, parents=PARENTS):
        """Include lines of the header and of merged copies of the cell and parent files.

        Seeded copies read self.cells, which keeps naming the files as written.
        """
        folder = self.workdir / "merged"
        folder.mkdir(parents=True, exist_ok=True)
        files = []
        for source in self.netlists(parents):
            target = folder / Path(source).name
            if str(target) in files:
                raise SimError(f"two netlists are named {target.name}")
            text = Path(source).read_bytes().decode("utf-8", "surrogateescape")
            merged = netlist.merge_parallel(text, LEAVES + PARENTS)
            # Write through a file of this process and thread, since parallel decks may share the folder
            partial = folder / f".{target.name}.{os.getpid()}.{threading.get_ident()}"
            partial.write_bytes(merged.encode("utf-8", "surrogateescape"))
            os.replace(partial, target)
            files.append(str(target))
        return "".join(f".include {f}\n" for f in self.header + files)


def step_window(period, first, width, fine, coarse, name="step_window"):
    """Deck lines that hold the time step to fine in a window of width every period from first, else to coarse.

    ngspice takes one step limit for a whole transient, so a pulsed bench would
    otherwise step as finely between its pulses as across them. The instance has
    a node of its own and touches no block.
    """
    values = (period, first, width, fine, coarse)
    if not all(np.isfinite(v) for v in values) or min(period, width, fine, coarse) <= 0 or first < 0:
        raise SimError(f"step window needs positive times, not {values}")
    if width >= period or fine > coarse:
        raise SimError(f"a step window of {width} s every {period} s, fine {fine} s and coarse {coarse} s overlap")
    return (f"n_{name} {name}_guard {name}_model\n"
            f".model {name}_model step_window period={period:.6e} first={first:.6e} width={width:.6e} "
            f"fine={fine:.4e} coarse={coarse:.4e}")


def build_step_window():
    """Compile the step window module if its OSDI file is missing or older than its source."""
    target = STEP_WINDOW_OSDI
    if target.exists() and target.stat().st_mtime >= STEP_WINDOW_SOURCE.stat().st_mtime:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    # Compile to a file of this process and rename it, since benches may build it at once
    partial = target.with_suffix(f".{os.getpid()}.osdi")
    result = subprocess.run(["openvaf", str(STEP_WINDOW_SOURCE), "-o", str(partial)], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimError(f"openvaf failed on {STEP_WINDOW_SOURCE}:\n{result.stdout}{result.stderr}")
    os.replace(partial, target)
    return target


# ngspice's constants, which print all lists when the operating point gives no vector
CONSTANTS = {"boltz", "c", "e", "echarge", "false", "kelvin", "no", "pi", "planck", "true", "yes"}


def operating_point(corner, name, body):
    """Node voltages (V) of the deck's operating point, by name."""
    figures = run(corner, name, body, "op\nprint all")
    voltages = {key: value for key, value in figures.items() if key not in CONSTANTS}
    if not voltages:
        raise SimError(f"{name}: the operating point printed no node voltage")
    return voltages


def nodesets(voltages):
    """Deck lines that start the operating point from known node voltages.

    ngspice solves first with each node held near its value and then lets go, so
    the answer is the deck's own operating point, reached in a few iterations.
    """
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(voltages.items()))


def run(corner, name, body, control, stop=None, timeout=3600):
    """Run one deck and return its printed 'name = value' figures.

    The run fails unless ngspice exits cleanly, prints no error, and (for a
    transient) reaches its stop time, because ngspice can abort with exit 0.
    """
    deck = corner.workdir / f"{name}.sp"
    log = corner.workdir / f"{name}.log"
    extra = f"pre_osdi {build_step_window()}\n" if re.search(r"^\.model \S+ step_window ", body, re.M) else ""
    deck.write_text(
        f"* {name}\n{corner.includes()}{body}\n{CONVERGENCE}\n"
        f".control\npre_osdi {OSDI}\n{extra}set num_threads=1\n{control}\n"
        + ("let reached_ns = time[length(time)-1]*1e9\nprint reached_ns\n" if stop else "")
        + ".endc\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.workdir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice ran past {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "measurement failed" in low or "no such vector" in low:
            raise SimError(f"{name}: {line.strip()} (see {log})")
    figures = parse(text)
    if stop is not None:
        reached = figures.get("reached_ns")
        if reached is None or reached < 0.999 * stop * 1e9:
            raise SimError(f"{name}: transient stopped at {reached} ns of {stop * 1e9:.3f} ns")
    return figures



class Segments:
    """One ngspice transient driven through a pipe and stopped at chosen times.

    The caller reads the vectors at each stop and decides whether to go on, so a run
    whose length depends on its own waveform pays only for what it needs.
    """

    MARKER = "@@segment@@"

    def __init__(self, corner, name, body, tran, vectors, timeout=3600):
        self.name = name
        self.tran = tran
        self.vectors = vectors
        self.timeout = timeout
        self.data = corner.workdir / f"{name}.dat"
        self.log_path = corner.workdir / f"{name}.log"
        deck = corner.workdir / f"{name}.sp"
        extra = f"pre_osdi {build_step_window()}\n" if re.search(r"^\.model \S+ step_window ", body, re.M) else ""
        deck.write_text(f"* {name}\n{corner.includes()}{body}\n{CONVERGENCE}\n"
                        f".control\npre_osdi {OSDI}\n{extra}set num_threads=1\nset wr_singlescale\n.endc\n.end\n")
        self.text = []
        self.lines = queue.Queue()
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=corner.workdir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        threading.Thread(target=self._read, daemon=True).start()
        self.started = False
        self.breakpoint = None

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, text):
        """Output of one batch of commands, which fails on any error that ngspice prints."""
        self.process.stdin.write(f"{text}\necho {self.MARKER}\n")
        self.process.stdin.flush()
        output = []
        deadline = time.time() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.time(), 1))
            except queue.Empty:
                self.close()
                raise SimError(f"{self.name}: ngspice gave no answer within {self.timeout} s")
            if line is None:
                self.close()
                raise SimError(f"{self.name}: ngspice ended early, see {self.log_path}")
            if line.strip() == self.MARKER:
                break
            output.append(line)
        chunk = "".join(output)
        self.text.append(chunk)
        self.log_path.write_text("".join(self.text))
        for line in output:
            low = line.lower()
            if (low.startswith("error") or "fatal" in low or "too small" in low or "aborted" in low
                    or "no such vector" in low):
                self.close()
                raise SimError(f"{self.name}: {line.strip()} (see {self.log_path})")
        return chunk

    def advance(self, until, stop):
        """Run to until, or on to stop at the last segment, and return time and vectors so far as columns."""
        if self.breakpoint is not None:
            self.command(f"delete {self.breakpoint}")
            self.breakpoint = None
        commands = []
        if until < stop * (1 - 1e-9):
            commands.append(f"stop when time > {until:.6e}")
        if self.started:
            commands.append("resume")
        else:
            commands = [f"save {self.vectors}"] + commands + [self.tran]
            self.started = True
        chunk = self.command("\n".join(commands))
        hit = re.findall(r"^\s*(\d+)\s*:\s*condition met", chunk, re.M)
        if hit:
            self.breakpoint = hit[-1]
        self.data.unlink(missing_ok=True)
        figures = parse(self.command(f"let reached_ns = time[length(time)-1]*1e9\nprint reached_ns\n"
                                     f"wrdata {self.data} {self.vectors}"))
        reached = figures.get("reached_ns")
        if reached is None or reached < 0.999 * until * 1e9:
            self.close()
            raise SimError(f"{self.name}: transient stopped at {reached} ns of {until * 1e9:.3f} ns")
        columns = np.loadtxt(self.data)
        if columns.ndim != 2 or columns.shape[1] != len(self.vectors.split()) + 1:
            raise SimError(f"{self.data}: expected {len(self.vectors.split()) + 1} columns")
        return reached * 1e-9, columns

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

def kit_cells(names):
    """Kit cells for development runs, their MOS lines renamed as OSDI instances.

    Under signoff the cells come from $SIGNOFF_NETLIST instead.
    """
    wanted = []
    keep = False
    for line in Path(KIT_NETLIST).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            keep = any(name == cell or name.startswith(f"PM_{cell}%") for cell in names)
        if keep:
            # BSIM-CMG takes its width from nfin, so W is dropped
            wanted.append("n" + re.sub(r"\sW=\S+", "", line) if line.startswith("M") else line)
        if words and words[0].lower() == ".ends":
            keep = False
    if not wanted:
        raise SimError(f"no kit cell among {names} in {KIT_NETLIST}")
    return "* kit cells for development runs\n" + "\n".join(wanted) + "\n"


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into (time, values...)."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimError(f"{path}: expected {2 * columns} columns, found {data.shape}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]
