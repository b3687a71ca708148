#!/usr/bin/env python3
"""Two-point trim of osc32k at one corner or mismatch sample, run by signoff as the command bench "trim"."""

import json
import os
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.period import Model, ModelError  # noqa: E402

TARGET_HZ = 32768.0
BITS = 5
PROBE_CODE = (13, 13, 0)
PROBE_TEMPS = (0.0, 70.0)
# block benches of the model at 27 C and 1.8 V: the probe code, a second cp code, the range segment
BLOCK_CODES = {"probe": PROBE_CODE, "second": (21, 13, 0), "range": (13, 13, 1)}
TRIM_VDD = 1.8
NOMINAL = (27.0, 1.8)
DRIFT_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
SUPPLIES = (1.62, 1.8, 1.98)
DRIFT_LIMIT = 250.0

# transients
# The oscillator's operating point does not converge at full supply, so every transient starts
# from the zero-supply point and ramps the supply up, as at power-up. Step and reltol come from
# tools/convergence.py on the extracted core (doc/verification.rst): a 20 ns step at reltol 1e-6
# lies within 41 ppm of a 1 ns step at every corner, where 10 ns at reltol 1e-5 read up to
# 141 ppm long, and it runs faster. With the ratio detector the period is still 173 ppm short
# at 250 us and within 15 ppm of its final value from 300 us (tt, extracted). Single periods
# scatter by a few ppm at these settings, so windows of four periods are enough.
MAX_STEP = 20e-9
RELTOL = 1e-6
RAMP = 10e-6
SETTLE_TIME = 300e-6
PERIODS = 4
FIRST_STOP = 720e-6
RANGE_STOP = 860e-6
STOP_MARGIN = 1.15
CR_RATIO_BOUND = 1.3
SETTLED_PPM = 100.0

# cost of a code: a frequency error of FREQ_WEIGHT % weighs as much as a TC of TC_WEIGHT ppm/C.
# Codes off by more than FREQ_BOUND % are taken only where no code comes closer, so that a TC out
# of reach never costs the trimmed frequency.
FREQ_WEIGHT = 0.25
TC_WEIGHT = 10.0
FREQ_BOUND = 0.5

# a mismatch draw moves these by millivolts, and the same draw agrees to microvolts
AGREE_REL = 3e-4
AGREE_ABS = 5e-6

# rdac alone, at three temperatures
# The test current is about Iref at typical, so the strings carry their working voltage.
RDAC_TEMPS = (0.0, 27.0, 70.0)
TEST_CURRENT = 15e-9
SUPERPOSITION = 1e-3

# signoff supplies its own start-up file, and this one stands in for it elsewhere
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

PINS = [f"cp{bit}" for bit in range(BITS)] + [f"cc{bit}" for bit in range(BITS)] + ["cr"]
HARNESS_NODES = {"vdd", "0", "clk", "supply", *PINS, *(f"d{pin}" for pin in PINS)}
FAILURE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"transient op|no such (vector|command)|not available or has zero length|cannot alter|mif-error|"
    r"unable to find|undefined parameter|unknown subckt|too (few|many) parameters|can't find",
    re.I | re.M)


class TrimError(RuntimeError):
    pass


# codes and the rdac

def bits(code):
    cp, cc, cr = code
    for name, value, top in (("cp", cp, 2 ** BITS - 1), ("cc", cc, 2 ** BITS - 1), ("cr", cr, 1)):
        if int(value) != value or not 0 <= value <= top:
            raise TrimError(f"{name} = {value} lies outside 0 to {top}")
    levels = {f"cp{bit}": (cp >> bit) & 1 for bit in range(BITS)}
    levels |= {f"cc{bit}": (cc >> bit) & 1 for bit in range(BITS)}
    return levels | {"cr": cr}


class Rdac:
    """Ohms of the rdac at RDAC_TEMPS: the part common to every code, and the segment that each bit inserts."""

    def __init__(self, fixed, segments):
        self.fixed = np.asarray(fixed, dtype=float)
        self.segments = {name: np.asarray(segments[name], dtype=float) for name in ("cp", "cc")}
        if self.fixed.shape != (len(RDAC_TEMPS),) or any(value.shape != (len(RDAC_TEMPS), BITS)
                                                          for value in self.segments.values()):
            raise TrimError(f"the rdac needs a fixed part and {BITS} segments a string at each of "
                            f"{', '.join(f'{temp:g}' for temp in RDAC_TEMPS)} C")

    @classmethod
    def from_ohms(cls, measured):
        """From {(temp, label): ohms} of the codes in rdac_codes()."""
        fixed = [measured[temp, "none"] for temp in RDAC_TEMPS]
        segments = {name: [[measured[temp, f"{name}{bit}"] - measured[temp, "none"] for bit in range(BITS)]
                           for temp in RDAC_TEMPS] for name in ("cp", "cc")}
        return cls(fixed, segments)

    def table(self):
        return {"fixed": self.fixed.tolist(), **{name: value.tolist() for name, value in self.segments.items()}}

    @classmethod
    def from_table(cls, table):
        return cls(table["fixed"], table)

    def ohms(self, cp, cc, temp=NOMINAL[0]):
        row = RDAC_TEMPS.index(temp)
        cp, cc = np.asarray(cp), np.asarray(cc)
        total = self.fixed[row] + np.zeros(np.broadcast(cp, cc).shape)
        for bit in range(BITS):
            total = total + ((cp >> bit) & 1) * self.segments["cp"][row, bit] + ((cc >> bit) & 1) * self.segments["cc"][row, bit]
        return total

    def compound_tc(self, cp, cc):
        """Box TC of the whole rdac from 0 to 70 C in ppm/C, against its ohms at 27 C."""
        low, high = (self.ohms(cp, cc, temp) for temp in (RDAC_TEMPS[0], RDAC_TEMPS[-1]))
        return (high - low) / (RDAC_TEMPS[-1] - RDAC_TEMPS[0]) / self.ohms(cp, cc) * 1e6


def rdac_codes():
    """{label: (cp, cc)}: no bit, each bit alone, and two codes that check the sum."""
    codes = {"none": (0, 0)}
    codes |= {f"cp{bit}": (1 << bit, 0) for bit in range(BITS)}
    codes |= {f"cc{bit}": (0, 1 << bit) for bit in range(BITS)}
    return codes | {"nominal": PROBE_CODE[:2], "full": (2 ** BITS - 1, 2 ** BITS - 1)}


# netlists

def statements(text):
    found = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and found:
            found[-1] += " " + line.lstrip()[1:].strip()
        else:
            found.append(re.sub(r"\s*=\s*", "=", line.strip()))
    return found


def subcircuits(text):
    """{name: (ports, body statements)} of every .subckt in a netlist, names in lower case."""
    found, current = {}, None
    for line in statements(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(line.lower())
    return found


def instance(line):
    """(name, nodes, subcircuit, parameters) of an x line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1], [word for word in words if "=" in word]


@dataclass
class Design:
    """The device under test as the decks instantiate it, and the nets that show its mismatch draw."""

    header: Path
    cells: Path
    levels: tuple
    ports: list
    body: list
    core: tuple
    rdac: tuple
    rtop: str
    vbp: str
    has_vbn: bool
    rdac_ports: list

    @classmethod
    def load(cls, header, cells, root):
        levels = (root / "netlist" / "core.spice", root / "netlist" / "osc32k.spice")
        for path in (header, cells, *levels):
            if not path.is_file():
                raise TrimError(f"{path} does not exist")
        # a drawn block's extraction in the cells file replaces its schematic level
        drawn = subcircuits(cells.read_text())
        kept = []
        for path in levels:
            defined = set(subcircuits(path.read_text()))
            if defined and defined <= set(drawn):
                continue
            if both := defined & set(drawn):
                raise TrimError(f"{path} and {cells} both define {', '.join(sorted(both))}")
            kept.append(path)
        levels = tuple(kept)
        found = dict(drawn)
        for path in levels:
            found |= subcircuits(path.read_text())
        for name in ("osc32k", "core", "rdac"):
            if name not in found:
                raise TrimError(f"no subcircuit {name} in {cells} or {', '.join(map(str, levels))}")
        ports, body = found["osc32k"]
        if sorted(ports) != sorted(["vdd", "vss", *PINS, "clk"]):
            raise TrimError(f"osc32k has the ports {' '.join(ports)}, not vdd vss {' '.join(PINS)} clk")
        lines = {name: [instance(line) for line in body if line.startswith("x") and instance(line)[2] == name]
                 for name in ("core", "rdac")}
        if len(lines["core"]) != 1 or len(lines["rdac"]) != 1:
            raise TrimError("osc32k must hold exactly one core and one rdac")
        core, rdac = lines["core"][0], lines["rdac"][0]
        core_ports, rdac_ports = found["core"][0], found["rdac"][0]
        for name, ports_of in (("core", core_ports), ("rdac", rdac_ports)):
            if "rtop" not in ports_of:
                raise TrimError(f"{name} has no port rtop")
        rtop = core[1][core_ports.index("rtop")]
        if rdac[1][rdac_ports.index("rtop")] != rtop:
            raise TrimError("core and rdac do not share rtop in osc32k")
        inner = {node for line in body for node in (instance(line)[1] if line.startswith("x") else line.split()[1:3])}
        if clash := (inner - set(ports)) & HARNESS_NODES:
            raise TrimError(f"osc32k uses the bench's node names {', '.join(sorted(clash))} inside")
        has_vbn = any("vbn" in instance(line)[1] for line in found["core"][1] if line.startswith("x"))
        return cls(header, cells, levels, ports, body, core, rdac, rtop, core[1][core_ports.index("vbp")], has_vbn,
                   rdac_ports)

    def probes(self, block):
        """{role: ngspice vector} of the mismatch-sensitive voltages."""
        top = "" if block else "xdut."
        found = {"rtop": f"v({top}{self.rtop})", "vbp": f"v({top}{self.vbp})"}
        if self.has_vbn:
            found["vbn"] = f"v({top}{self.core[0]}.vbn)"
        return found

    def phase_nets(self, block):
        """{role: ngspice vector} of the core's nets that mark the phases of a period."""
        top = "" if block else "xdut."
        return {"rtop": f"v({top}{self.rtop})",
                **{name: f"v({top}{self.core[0]}.{name})" for name in ("vint", "cmpo", "rsw")}}

    def dut(self, block):
        harness = {port: "0" if port == "vss" else port for port in self.ports}
        if not block:
            return [f"xdut {' '.join(harness[port] for port in self.ports)} osc32k"]

        # The block session places core and rdac itself, with an ammeter in rtop, in the order
        # that osc32k is required to follow: core first, then rdac, then any other element.
        def rename(node):
            return harness.get(node, node)

        name, nodes, model, parameters = self.core
        lines = [" ".join([name, *map(rename, nodes), model, *parameters])]
        name, nodes, model, parameters = self.rdac
        metered = [f"{self.rtop}_meter" if node == self.rtop else rename(node) for node in nodes]
        lines += [" ".join([name, *metered, model, *parameters]), f"vmeter_iref {self.rtop} {self.rtop}_meter 0"]
        for line in self.body:
            if line.startswith("x") and instance(line)[0] in (self.core[0], self.rdac[0]):
                continue
            if line[0] not in "xrc":
                raise TrimError(f"osc32k holds an element that the block session can't place: {line}")
            if line.startswith("x"):
                name, nodes, model, parameters = instance(line)
                lines.append(" ".join([name, *map(rename, nodes), model, *parameters]))
            else:
                words = line.split()
                lines.append(" ".join([words[0], rename(words[1]), rename(words[2]), *words[3:]]))
        return lines


# decks and control scripts

@dataclass(frozen=True)
class Point:
    temp: float
    vdd: float
    code: tuple | None = None


def conditions(point):
    """Control lines that set a point. reset reloads the deck, so it restores the header's
    .temp and drops the save list, and both are set again after it."""
    lines = [f"alterparam vsup={point.vdd:g}"]
    if point.code is None:
        lines += [f"alterparam b_{pin}=$chosen_{pin}" for pin in PINS]
    else:
        lines += [f"alterparam b_{pin}={level}" for pin, level in bits(point.code).items()]
    return lines + ["reset", f"option temp={point.temp:g}"]


class Session:
    """One ngspice run: a deck whose control script is built step by step."""

    def __init__(self, design, folder, name, block=False, options=(f"reltol={RELTOL:g}",)):
        self.design, self.folder, self.name, self.block = design, Path(folder), name, block
        self.options = [f"option {option}" for option in options]
        self.lines = ["set numdgt=10", "set wr_vecnames", "set wr_singlescale"]
        self.saved = ["v(clk)", *design.probes(block).values()] + (["i(vmeter_iref)"] * block)

    def tran(self, label, point, stop, probes=False, phases=False, max_step=MAX_STEP):
        """A transient from power-up, which writes clk, and the probes and phase nets where asked, to LABEL.txt."""
        stop = f"{stop:.6g}" if isinstance(stop, float) else stop
        vectors = self.saved if probes else self.saved[:1]
        if phases:
            vectors = vectors + [net for net in self.design.phase_nets(self.block).values() if net not in vectors]
        saved = " ".join(vectors)
        self.lines += [f"* {label}", *conditions(point), *self.options, f"save {saved}",
                       f"tran {max_step:g} {stop} 0 {max_step:g}", f"wrdata {label}.txt {saved}", "destroy all"]

    def step(self, name, loads=()):
        """Hand over to a step of this script, then read back the variables that it wrote."""
        self.lines += [f"* step {name}", f"shell sh step.sh {name}", "if $shellstatus <> 0",
                       f"  echo trim_step_failed {name}", "  quit", "end"]
        if loads:
            self.lines += [f"load {name}.raw", *(f"set {variable} = $&{variable}" for variable in loads), "destroy all"]

    def deck(self):
        harness = [
            ".option noinit",
            f".param vsup={TRIM_VDD:g} " + " ".join(f"b_{pin}={level}" for pin, level in bits(PROBE_CODE).items()),
            "* supply and code pins ramped through their source resistances",
            f"vsupply supply 0 pwl(0 0 {RAMP:g} {{vsup}})",
            "rsupply supply vdd 10",
            *(f"v{pin} d{pin} 0 pwl(0 0 {RAMP:g} {{vsup*b_{pin}}})\nr{pin} d{pin} {pin} 10k" for pin in PINS),
            *self.design.dut(self.block),
            "* next stage",
            "cload clk 0 10f",
        ]
        levels = [path for path in self.design.levels if not (self.block and path.name == "osc32k.spice")]
        includes = [self.design.header, self.design.cells, *levels]
        return "\n".join([f"* osc32k trim, {self.name}", *(f'.include "{path}"' for path in includes), *harness,
                          ".control", *self.lines, "echo trim_session_done", ".endc", ".end", ""])

    def run(self, timeout=None):
        """Run the session. Returns the log; an ngspice failure or a failed step raises TrimError."""
        return run_deck(self.folder, self.name, self.deck(), timeout)


def run_deck(folder, name, deck, timeout=None):
    """Run a deck that ends its control script with echo trim_session_done, and check its log."""
    path, log = Path(folder) / f"{name}.sp", Path(folder) / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (Path(folder) / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    try:
        with open(log, "w") as stream:
            subprocess.run(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=stream, env=environment,
                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=timeout, check=False)
    except subprocess.TimeoutExpired:
        raise TrimError(f"{path} ran longer than {timeout} s") from None
    text = log.read_text(errors="replace")
    check_log(text, log)
    if "trim_session_done" not in text:
        raise TrimError(f"{path} stopped before its end; see {log}")
    return text


def check_log(text, log):
    if failed := re.search(r"^trim_step_failed (\w+)", text, re.M):
        reason = Path(log).with_name(f"{failed[1]}.error")
        raise TrimError(reason.read_text().strip() if reason.is_file() else f"step {failed[1]} failed; see {log}")
    if found := FAILURE.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
        if "transient op" in line.lower():
            raise TrimError(f"the operating point converged only by ngspice's transient fallback, which can leave "
                            f"a false state; see {log}")
        raise TrimError(f"ngspice: {line}; see {log}")


# the rdac alone

def rdac_deck(design):
    pins = ["vdd", "vss", "rtop", *(f"{name}{bit}" for name in ("cp", "cc") for bit in range(BITS))]
    if sorted(design.rdac_ports) != sorted(pins):
        raise TrimError(f"rdac has the ports {' '.join(design.rdac_ports)}, not {' '.join(pins)}")
    nets = {"vss": "0"}
    codes = rdac_codes()
    harness = [
        ".param " + " ".join(f"b_{pin}=0" for pin in pins[3:]),
        f"vsupply vdd 0 {TRIM_VDD:g}",
        *(f"v{pin} {pin} 0 {{{TRIM_VDD:g}*b_{pin}}}" for pin in pins[3:]),
        f"itest 0 rtop {TEST_CURRENT:g}",
        "* core unpowered, so that the rdac draws the mismatch that it draws inside osc32k",
        " ".join([design.core[0], *("0" for _ in design.core[1]), design.core[2], *design.core[3]]),
        f"xrdac {' '.join(nets.get(port, port) for port in design.rdac_ports)} rdac",
    ]

    # gmin stepping first, because plain Newton can settle a res_xhigh_po string on a false
    # point with inner nodes far outside the supply
    control = ["set numdgt=10"]
    for temp in RDAC_TEMPS:
        for label, (cp, cc) in codes.items():
            levels = bits((cp, cc, 0))
            control += [*(f"alterparam b_{pin}={levels[pin]}" for pin in pins[3:]), "reset", f"option temp={temp:g}",
                        "option noopiter", "op", f"let {rdac_name(temp, label)} = v(rtop)/{TEST_CURRENT:g}",
                        f"print {rdac_name(temp, label)}", "destroy all"]
    levels = [path for path in design.levels if path.name != "osc32k.spice"]
    includes = [design.header, design.cells, *levels]
    return "\n".join(["* osc32k trim, rdac", *(f'.include "{path}"' for path in includes),
                      *harness, ".control", *control, "echo trim_session_done", ".endc", ".end", ""])


def rdac_name(temp, label):
    return f"rdac_t{temp:g}_{label}"


# A mismatch sample draws its numbers in the order of the netlist, so the rdac deck places the
# core first, unpowered, as osc32k does. Alone, the rdac drew other numbers, and at tt the
# model then missed the transistors by up to 0.4% at codes far from the block codes.
def measure_rdac(design, folder, corner, timeout=600):
    """The rdac at the corner, from its operating points with a test current into rtop."""
    try:
        log = run_deck(folder, "rdac", rdac_deck(design), timeout)
        names = [rdac_name(temp, label) for temp in RDAC_TEMPS for label in rdac_codes()]
        printed = measure.parse_print(log, names)
        measured = {(temp, label): printed[rdac_name(temp, label)] for temp in RDAC_TEMPS for label in rdac_codes()}
        top = TRIM_VDD / TEST_CURRENT
        if bad := [f"{label} at {temp:g} C" for (temp, label), ohms in measured.items() if not 0 < ohms < top]:
            raise TrimError(f"false operating points, rtop outside the supply ({', '.join(bad[:3])})")
        rdac = Rdac.from_ohms(measured)
        for name, value in rdac.segments.items():
            if np.any(value <= 0):
                raise TrimError(f"a bit of {name} inserts no resistance")
        for label in ("nominal", "full"):
            for temp in RDAC_TEMPS:
                found, summed = measured[temp, label], float(rdac.ohms(*rdac_codes()[label], temp))
                if abs(summed / found - 1) > SUPERPOSITION:
                    raise TrimError(f"the segments at {temp:g} C add up to {summed:.6g} ohm at code "
                                    f"{rdac_codes()[label]} and the rdac measures {found:.6g}")
    except (TrimError, MeasureError) as error:
        raise TrimError(f"the rdac can't be measured at corner {corner}: {error}") from None
    return rdac


def write_step_script(folder):
    script = Path(folder) / "step.sh"
    script.write_text(f"exec {shlex.quote(sys.executable)} {shlex.quote(str(Path(__file__).resolve()))} step \"$1\"\n")


def write_raw(path, values):
    """One-point ngspice rawfile, which a control script reads with load."""
    lines = ["Title: trim", "Date: -", "Plotname: trim", "Flags: real", f"No. Variables: {len(values)}",
             "No. Points: 1", "Variables:", *(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)),
             "Values:"]
    lines += [(" 0\t" if index == 0 else "\t") + f"{value:.10g}" for index, value in enumerate(values.values())]
    Path(path).write_text("\n".join(lines) + "\n")


# measurements of a session

def window(folder, label, vdd, names=()):
    """(data, start, end): two windows of PERIODS periods of clk after SETTLE_TIME, whose mean periods must agree."""
    try:
        data = measure.read_wrdata(Path(folder) / f"{label}.txt", ["v(clk)", *names])
        found = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    except MeasureError as error:
        raise TrimError(f"{label}: {error}") from None
    found = found[found >= SETTLE_TIME]
    if found.size < 2 * PERIODS + 1:
        raise TrimError(f"{label}: {found.size} rising edges of clk after {SETTLE_TIME * 1e6:g} us, "
                        f"and {2 * PERIODS + 1} are needed")
    first, second = (found[PERIODS] - found[0]) / PERIODS, (found[2 * PERIODS] - found[PERIODS]) / PERIODS
    if abs(second / first - 1) * 1e6 > SETTLED_PPM:
        raise TrimError(f"{label}: the mean period moves by {(second / first - 1) * 1e6:+.0f} ppm from one window of "
                        f"{PERIODS} periods to the next, more than {SETTLED_PPM:g} ppm, so the oscillator has not settled "
                        "or the time step is too coarse for it")
    return data, found[0], found[2 * PERIODS]


def frequency(folder, label, vdd):
    _, start, end = window(folder, label, vdd)
    return 2 * PERIODS / (end - start)


def start_values(folder, label, vectors):
    """{role: average over the measured periods} of the start point's mismatch-sensitive vectors."""
    data, start, end = window(folder, label, TRIM_VDD, vectors.values())
    inside = (data["time"] >= start) & (data["time"] <= end)
    time = np.concatenate([[start], data["time"][inside], [end]])
    found = {}
    for role, vector in vectors.items():
        value = np.interp(time, data["time"], data[vector])
        found[role] = float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)) / (end - start))
    return found


def phases(folder, label, vdd, nets):
    """Mean length of each phase of the period over the measured windows: tau_RC from the end of
    reset (rsw falling) to vint = rtop, tau_comp from there to cmpo falling, tau_buf from there to
    rsw rising, tau_rst to rsw falling again; and vref, the mean of rtop over the ramps."""
    data, start, end = window(folder, label, vdd, nets.values())
    time = data["time"]
    try:
        ends = measure.crossings(time, data[nets["rsw"]], vdd / 2, "fall")
        begins = measure.crossings(time, data[nets["rsw"]], vdd / 2, "rise")
        trips = measure.crossings(time, data[nets["vint"]] - data[nets["rtop"]], 0.0, "rise")
        flips = measure.crossings(time, data[nets["cmpo"]], vdd / 2, "fall")
    except MeasureError as error:
        raise TrimError(f"{label}: {error}") from None
    ends = ends[(ends >= start) & (ends <= end)]
    rows = []
    for first, second in zip(ends[:-1], ends[1:]):
        marks = [first]
        for found in (trips, flips, begins):
            inside = found[(found > marks[-1]) & (found < second)]
            if inside.size == 0:
                raise TrimError(f"{label}: the period from {first * 1e6:.3f} us has no trip, cmpo fall and reset in order")
            marks.append(inside[0])
        marks.append(second)
        ramp = (time >= first) & (time <= marks[1])
        rows.append([*np.diff(marks), np.mean(data[nets["rtop"]][ramp])])
    if len(rows) < PERIODS:
        raise TrimError(f"{label}: {len(rows)} whole periods between resets, and {PERIODS} are needed")
    values = np.mean(rows, axis=0)
    return dict(zip(("tau_RC", "tau_comp", "tau_buf", "tau_rst", "vref"), map(float, values)))


def disagreement(first, second):
    """The roles whose values differ by more than the same draw allows."""
    return [role for role in first
            if abs(first[role] - second[role]) > AGREE_REL * max(abs(first[role]), abs(second[role])) + AGREE_ABS]


# codes from the period model

def all_codes():
    return (grid.ravel() for grid in np.meshgrid(np.arange(2 ** BITS), np.arange(2 ** BITS), (0, 1), indexing="ij"))


def choose(model):
    """The code nearest 32.768 kHz at 27 C with the least predicted TC. Where both settings of cr
    reach the frequency within FREQ_BOUND, cr is the one whose compound TC window (the codes
    within half a cp step of its best frequency) leaves alpha_opt the more room on both sides."""
    cp, cc, cr = all_codes()
    error = (model.frequency(cp, cc, cr) / TARGET_HZ - 1) * 100
    tc = model.tc(cp, cc, cr)
    options = []
    for ranged in (0, 1):
        keep = cr == ranged
        nearest = float(np.abs(error[keep]).min())
        allowed = keep & (np.abs(error) <= max(FREQ_BOUND, nearest))
        best = int(np.argmin(np.where(allowed, (error / FREQ_WEIGHT) ** 2 + (tc / TC_WEIGHT) ** 2, np.inf)))
        code = (int(cp[best]), int(cc[best]), ranged)
        half_step = 50 * abs(float(model.period(min(code[0] + 1, 2 ** BITS - 1), code[1], ranged)) /
                             float(model.period(max(code[0] - 1, 0), code[1], ranged)) - 1) / 2
        near = keep & (np.abs(error) <= nearest + half_step)
        window = model.compound_tc(cp[near], cc[near])
        alpha = optimum_tc(model, ranged)
        options.append({"code": code, "error_pct": float(error[best]), "tc_ppm": float(tc[best]),
                        "frequency": float(model.frequency(*code)), "window": (float(window.min()), float(window.max())),
                        "alpha_opt_chosen": alpha, "headroom": min(float(window.max()) - alpha, alpha - float(window.min())),
                        "nearest_pct": nearest})
    reaching = [option for option in options if option["nearest_pct"] <= FREQ_BOUND]
    if reaching:
        return max(reaching, key=lambda option: option["headroom"])
    return min(options, key=lambda option: option["nearest_pct"])


def optimum_tc(model, cr, band=0.05):
    """Compound resistor TC at which the model's frequency TC crosses zero, over the codes of one
    cr within band of 32.768 kHz."""
    cp, cc, ranged = all_codes()
    keep = ranged == cr
    cp, cc = cp[keep], cc[keep]
    near = np.abs(model.frequency(cp, cc, cr) / TARGET_HZ - 1) <= band
    if np.count_nonzero(near) < 3:
        near = np.ones_like(cp, dtype=bool)
    compound, drift = model.compound_tc(cp[near], cc[near]), model.tc(cp[near], cc[near], cr)
    if np.ptp(compound) < 1:
        raise TrimError("the codes near the target have the same compound TC, so alpha_opt can't be found")
    slope, offset = np.polyfit(compound, drift, 1)
    if abs(slope) < 1e-3:
        raise TrimError("the model's frequency TC does not follow the compound TC")
    return -offset / slope


# the session's plan, shared with the steps that ngspice runs

def probe_label(temp, code):
    return f"probe_t{temp:g}_{code[0]}_{code[1]}_{code[2]}"


def check_points(corner_temp, corner_vdd):
    points = {NOMINAL: "nominal"}
    points |= {(temp, corner_vdd): "drift" for temp in DRIFT_TEMPS if (temp, corner_vdd) not in points}
    points |= {(corner_temp, vdd): "supply" for vdd in SUPPLIES if (corner_temp, vdd) not in points}
    return [(f"check_t{temp:g}_v{vdd:g}", temp, vdd) for temp, vdd in points]


def load_state(folder):
    state = json.loads((Path(folder) / "state.json").read_text())
    return state, Rdac.from_table(state["rdac"])


def step_compare(folder):
    state, _ = load_state(folder)
    main = start_values(folder, "start", state["probes"])
    if differ := disagreement(state["block"], main):
        values = ", ".join(f"{role} {state['block'][role]:.6g} against {main[role]:.6g}" for role in differ)
        raise TrimError(f"the block session and the trim session start from different values ({values}), so they "
                        "do not simulate the same circuit and mismatch draw: osc32k must place core first and rdac second")
    check_log(Path(folder, "trim.log").read_text(errors="replace"), Path(folder, "trim.log"))


def step_plan(folder):
    state, _ = load_state(folder)
    period = 1 / frequency(folder, "start", TRIM_VDD)
    stops = {f"stop_probe{index}": SETTLE_TIME + period * (2 * PERIODS + 1.5) * STOP_MARGIN
             for index, _ in enumerate(state["probe_order"])}
    write_raw(Path(folder) / "plan.raw", stops)


def step_choose(folder):
    state, _ = load_state(folder)
    try:
        model = Model.from_blocks(state["rdac"], state["blocks"])
    except ModelError as error:
        raise TrimError(f"the period model can't be built: {error}") from None
    periods = {temp: 1 / frequency(folder, probe_label(temp, code), TRIM_VDD) for temp, code in state["probe_order"]}
    before = {temp: float(model.period(*PROBE_CODE, temp, corrected=False)) for temp in PROBE_TEMPS}
    model.correct(periods[PROBE_TEMPS[0]], periods[PROBE_TEMPS[1]], PROBE_CODE, PROBE_TEMPS)
    chosen = choose(model)
    values = {f"chosen_{pin}": level for pin, level in bits(chosen["code"]).items()}
    for index, (label, temp, vdd) in enumerate(state["checks"]):
        period = float(model.period(*chosen["code"], temp, vdd))
        values[f"stop_check{index}"] = SETTLE_TIME + period * (2 * PERIODS + 1.5) * STOP_MARGIN
    write_raw(Path(folder) / "choose.raw", values)
    model.notes = {"corner": state["corner"], "probe_periods": {f"{temp:g}": periods[temp] for temp in PROBE_TEMPS},
                   "uncorrected_error_ppm": {f"{temp:g}": (before[temp] / periods[temp] - 1) * 1e6
                                             for temp in PROBE_TEMPS}}
    model.save(Path(folder) / "model.json")
    # alpha_opt is given at cr = 0 everywhere, so that samples compare; the range segment lowers
    # it by about 70 ppm/C, and the headroom takes the optimum at the chosen cr
    record = chosen | {"alpha_opt": optimum_tc(model, 0), "scale": model.scale, "tc_offset_ppm": model.tc_offset * 1e6,
                       "terms": {name: float(value) for name, value in model.terms(*chosen["code"]).items()}}
    Path(folder, "fit.json").write_text(json.dumps(record, indent=1))


STEPS = {"compare": step_compare, "plan": step_plan, "choose": step_choose}


def run_step(name):
    folder = Path.cwd()
    Path(folder, f"{name}.error").unlink(missing_ok=True)
    try:
        STEPS[name](folder)
    except (TrimError, MeasureError, OSError, KeyError, ValueError) as error:
        Path(folder, f"{name}.error").write_text(f"{name}: {error}\n")
        return 1
    return 0


# the bench

# The block session places core and rdac itself to measure Iref through an ammeter, and runs the
# model's block benches. The compare step stops the trim when the two sessions start apart, as
# they do when their netlists draw other mismatch.
def block_session(design, folder, codes=BLOCK_CODES):
    """Iref, the start point and the phases of the period at the block codes, on core and rdac
    placed by the bench itself."""
    session = Session(design, folder, "block", block=True)
    for name, code in codes.items():
        stop = RANGE_STOP if code[2] else FIRST_STOP
        session.tran(f"block_{name}", Point(NOMINAL[0], TRIM_VDD, code), stop, probes=name == "probe", phases=True)
    session.run()
    values = start_values(folder, "block_probe", design.probes(True) | {"iref": "i(vmeter_iref)"})
    nets = design.phase_nets(True)
    blocks = {name: {"code": list(code), **phases(folder, f"block_{name}", TRIM_VDD, nets)}
              for name, code in codes.items()}
    return {role: value for role, value in values.items() if role != "iref"}, values["iref"], blocks


def trim_session(design, folder, corner_temp, corner_vdd):
    start = Point(NOMINAL[0], TRIM_VDD, PROBE_CODE)
    probe_order = [(temp, PROBE_CODE) for temp in PROBE_TEMPS]
    checks = check_points(corner_temp, corner_vdd)
    session = Session(design, folder, "trim")
    session.tran("start", start, FIRST_STOP, probes=True)
    session.step("compare")
    session.step("plan", [f"stop_probe{index}" for index in range(len(probe_order))])
    for index, (temp, code) in enumerate(probe_order):
        session.tran(probe_label(temp, code), Point(temp, TRIM_VDD, code), f"$stop_probe{index}")
    session.step("choose", [f"chosen_{pin}" for pin in PINS] + [f"stop_check{index}" for index in range(len(checks))])
    for index, (label, temp, vdd) in enumerate(checks):
        session.tran(label, Point(temp, vdd), f"$stop_check{index}")
    session.tran("end", start, FIRST_STOP, probes=True)
    return session, probe_order, checks


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        corner_temp, corner_vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"trim: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    began = time.monotonic()
    try:
        design = Design.load(header.resolve(), cells.resolve(), Path.cwd())
        folder.mkdir(parents=True, exist_ok=True)
        rdac = measure_rdac(design, folder, corner)
        write_step_script(folder)
        start = Point(NOMINAL[0], TRIM_VDD, PROBE_CODE)
        block, iref, blocks = block_session(design, folder)
        try:
            Model.from_blocks(rdac.table(), blocks)
        except ModelError as error:
            raise TrimError(f"the period model can't be built from the block session: {error}") from None

        session, probe_order, checks = trim_session(design, folder, corner_temp, corner_vdd)
        state = {"corner": corner, "rdac": rdac.table(), "probes": design.probes(False), "block": block,
                 "blocks": blocks, "probe_order": probe_order, "checks": checks}
        Path(folder, "state.json").write_text(json.dumps(state, indent=1))
        session.run()

        # the start point again after every other step
        first, last = (start_values(folder, label, design.probes(False)) for label in ("start", "end"))
        if differ := disagreement(first, last):
            raise TrimError(f"the start point moved during the session ({', '.join(differ)}), "
                            "so a step changed the mismatch draw")

        fit = json.loads(Path(folder, "fit.json").read_text())
        model = Model.load(Path(folder, "model.json"))
        measured = {(temp, vdd): frequency(folder, label, vdd) for label, temp, vdd in checks}
        nominal = measured[NOMINAL]
        drift = measure.box_drift(DRIFT_TEMPS, [measured[temp, corner_vdd] for temp in DRIFT_TEMPS], nominal=nominal)
        supply = measure.supply_slope(*(measured[corner_temp, vdd] for vdd in SUPPLIES),
                                      volts_low=SUPPLIES[0], volts_high=SUPPLIES[-1])
    except (TrimError, MeasureError, ModelError, OSError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    cp, cc, cr = fit["code"]
    figures = {
        "freq_error_pct": abs(nominal / TARGET_HZ - 1) * 100,
        "drift_ppm_per_c": drift,
        "drift_within_250": int(drift <= DRIFT_LIMIT),
        "supply_pct_per_v": supply,
        "model_error_pct": abs(fit["frequency"] / nominal - 1) * 100,
        "alpha_opt": fit["alpha_opt"],
        "alpha_opt_chosen": fit["alpha_opt_chosen"],
        "tc_headroom_ppm": fit["headroom"],
        "tc_window_lo": fit["window"][0],
        "tc_window_hi": fit["window"][1],
        "model_scale_ppm": (fit["scale"] - 1) * 1e6,
        "model_tc_offset_ppm": fit["tc_offset_ppm"],
        "model_drift_ppm_per_c": float(model.drift(*fit["code"], DRIFT_TEMPS, corner_vdd)),
        "cp": cp, "cc": cc, "cr": cr,
        "freq_khz": nominal / 1e3,
        "iref_na": iref * 1e9,
        "rdac_nominal_mohm": float(rdac.ohms(*PROBE_CODE[:2])) / 1e6,
        "rdac_nominal_tc_ppm": float(rdac.compound_tc(*PROBE_CODE[:2])),
    }
    record = figures | {"frequencies": {f"{temp:g} C {vdd:g} V": value for (temp, vdd), value in measured.items()},
                        "start": first, "seconds": time.monotonic() - began}
    Path(folder, "trim.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"trim: {len(BLOCK_CODES) + len(probe_order) + len(checks) + 2} transients in {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "step" and sys.argv[2] in STEPS:
        sys.exit(run_step(sys.argv[2]))
    sys.exit(main())
