#!/usr/bin/env python3
"""Period jitter of osc32k, estimated from ngspice .noise at the comparator trip and over the
charging ramp. ngspice has no periodic noise analysis, so every figure is an estimate."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, parse_wrdata, read_print  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "noise.sp"
NETLISTS = ["res_xhigh_tc", "rdac", "ref", "chg", "cmp", "buf", "core"]
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PRINTED = ["vdd_v", "vref_v", "iref_na", "xhigh_ohm", "kelvin", "high_noise_ratio", "xhigh_noise_ratio",
           "generic_noise_ratio", "ramp_charge_na", "cint_pf", "vtrip_v", "trip_cmpo_v", "trip_charge_na",
           "tau_cmp_ns"]
BOLTZMANN = 1.380649e-23
PERIOD = 1 / 32768.0
# lowest frequency counted, about a one-second record of periods
LOWEST = 1.0
# whole-device noise vectors, without their _thermal and _1overf parts
RESISTORS = r"onoise_r\.xrdac\.\S+?(?<!_thermal)(?<!_1overf)"
REFERENCE = r"onoise\.m\.xcore\.xref\.[^.\s]+\.msky130_fd_pr__[np]fet_01v8(?:_lvt)?"
SWITCHES = r"onoise\.m\.xrdac\.[^.\s]+\.msky130_fd_pr__[np]fet_01v8"
# ngspice's progress lines end without a newline, so an error can follow one on its line
FAILURE = re.compile(r"error\s*:|(?:^|\s)error\b|fatal|warning from checkvalid|timestep too small|simulation\(s\) aborted", re.I)


class JitterError(RuntimeError):
    pass


# jitter arithmetic

def _spectrum(frequency, density, name):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError(f"{name}: frequency and density must be flat and of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError(f"{name} holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{name}: the frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasureError(f"{name} has a negative noise density")
    if not np.any(density > 0):
        raise MeasureError(f"{name} is zero at every frequency")
    return frequency, density


def window_power(frequency, density, width, lowest=LOWEST):
    """Variance of the average over width seconds of noise with a one-sided density (unit/rtHz).

    The average weights the power by sinc^2(f width). Where f width passes 10, sin^2 is taken at its
    mean of one half, since the density moves little over one lobe there.
    """
    frequency, density = _spectrum(frequency, density, "the spectrum")
    if not width > 0:
        raise MeasureError(f"the averaging time must be positive, not {width!r}")
    start = max(lowest, frequency[0])
    if start >= frequency[-1]:
        raise MeasureError(f"the spectrum ends at {frequency[-1]:g} Hz, below {lowest:g} Hz")
    decades = math.log10(frequency[-1] / start)
    grid = np.logspace(math.log10(start), math.log10(frequency[-1]), max(2, int(decades * 4000)))
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    product = grid * width
    weight = np.where(product < 10, np.sinc(product) ** 2, 0.5 / (math.pi * np.maximum(product, 10)) ** 2)
    return float(np.trapezoid(power * weight, grid))


def comparator_jitter(frequency, density, delay, slope):
    """Trip time error from input-referred voltage noise averaged over the comparator's own delay."""
    if not slope > 0:
        raise MeasureError(f"the ramp slope must be positive, not {slope!r}")
    return math.sqrt(window_power(frequency, density, delay)) / slope


def ramp_jitter(frequency, density, ramp, current):
    """Time error from charging current noise integrated on Cint over the ramp."""
    if not current > 0:
        raise MeasureError(f"the charging current must be positive, not {current!r}")
    charge = ramp * math.sqrt(window_power(frequency, density, ramp))
    return charge / current


def reset_jitter(kelvin, capacitance, slope):
    """Time error from the kT/C left on Cint as the discharge switch opens."""
    if not (kelvin > 0 and capacitance > 0 and slope > 0):
        raise MeasureError("temperature, capacitance and slope must all be positive")
    return math.sqrt(BOLTZMANN * kelvin / capacitance) / slope


def quadrature(*terms):
    if any(not math.isfinite(term) or term < 0 for term in terms):
        raise MeasureError(f"a jitter term is negative or not finite: {terms}")
    return math.sqrt(sum(term * term for term in terms))


# ngspice output

def read_spectra(path):
    """{name: array} of a wrdata file of a whole noise plot, with frequency as the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty")
    # wrdata of a whole plot repeats the scale as a vector of its own, which the reader refuses
    header = lines[0].split()
    if len(header) > 2 and header[1] == header[0]:
        lines = [" ".join(line.split()[:1] + line.split()[2:]) for line in lines]
    spectra = parse_wrdata("\n".join(lines))
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in spectra:
            raise MeasureError(f"{path} holds no {name}")
    return spectra


def device_power(spectra, pattern):
    """Summed output noise power of the devices whose whole-device vectors match pattern."""
    names = [name for name in spectra if re.fullmatch(pattern, name)]
    if not names:
        raise MeasureError(f"no noise vector matches {pattern}")
    return sum(np.asarray(spectra[name]) ** 2 for name in names)


# deck

def subcircuits(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def netlist_paths(cells):
    """The cells file, then every schematic level that it does not define."""
    if cells is None:
        return [ROOT / "netlist" / f"{name}.spice" for name in NETLISTS], False
    if not cells.is_file():
        raise JitterError(f"{cells} does not exist")
    text = cells.read_text()
    drawn = subcircuits(text)
    paths = [cells]
    for name in NETLISTS:
        path = ROOT / "netlist" / f"{name}.spice"
        defined = subcircuits(path.read_text())
        if defined <= drawn:
            continue
        if both := defined & drawn:
            raise JitterError(f"{path} and {cells} both define {', '.join(sorted(both))}")
        paths.append(path)
    # an extracted core is flat, so it places no ref of its own
    extracted = "core" in drawn and re.search(r"(?im)^\s*x\S*\s.*\sref\s*$", text) is None
    return paths, extracted


def deck(bench_text, header=None, cells=None, pdk_root=None, vdd=None):
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip():
        raise JitterError("the bench has no title line")
    if header is None:
        library = Path(pdk_root or "") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise JitterError(f"no sky130A models at {library}")
        models = [f'.lib "{library}" tt', ".temp 27"]
        header_vdd = False
    else:
        if not header.is_file():
            raise JitterError(f"{header} does not exist")
        models = [f'.include "{header}"']
        header_vdd = re.search(r"(?im)^\s*\.param\b.*\bvdd\s*=", header.read_text()) is not None
    paths, extracted = netlist_paths(cells)
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            continue
        if re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            if header_vdd:
                continue
            if vdd is not None:
                line = f".param vdd={float(vdd):g}"
        body.append(line)
    text = "\n".join([lines[0], *models, *(f'.include "{path}"' for path in paths), *body]) + "\n"
    return text, extracted


def simulate(text, folder, timeout=600):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "ramp_noise.txt", "trip_noise.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    log = folder / "run.log"
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise JitterError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise JitterError(f"ngspice ran past {timeout} s") from None
    if done.returncode != 0:
        raise JitterError(f"ngspice exited with {done.returncode} (see {log})")
    failed = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if failed:
        raise JitterError(f"ngspice reported: {failed[0]} (see {log})")
    return log


# estimate

def check_operating_point(values):
    iref = values["iref_na"]
    if not 2 < iref < 50:
        raise JitterError(f"Iref is {iref:.3g} nA, so the reference is not at its running state")
    for name in ("ramp_charge_na", "trip_charge_na"):
        if not 1.5 < values[name] / iref < 2.5:
            raise JitterError(f"{name} is {values[name]:.3g} nA, not about twice Iref")
    if not 5 < values["cint_pf"] < 20:
        raise JitterError(f"the capacitance on vint reads {values['cint_pf']:.3g} pF")
    if abs(values["trip_cmpo_v"] - 0.75 * values["vdd_v"]) > 0.1 * values["vdd_v"]:
        raise JitterError(f"cmpo sits at {values['trip_cmpo_v']:.3g} V at the trip, away from three quarters of the supply")
    if not values["tau_cmp_ns"] > 0:
        raise JitterError(f"the comparator delay reads {values['tau_cmp_ns']:.3g} ns")
    # the bench injects the res_xhigh_po body noise itself, which holds only while the kit's body is silent
    for name in ("high_noise_ratio", "generic_noise_ratio"):
        if not 0.95 < values[name] < 1.05:
            raise JitterError(f"{name} is {values[name]:.3g}, so that poly resistor no longer makes 4kTR")
    if not values["xhigh_noise_ratio"] < 0.2:
        raise JitterError(f"xhigh_noise_ratio is {values['xhigh_noise_ratio']:.3g}: res_xhigh_po now makes "
                          "noise of its own, and the bench's injected body noise would count it twice")


def estimate(values, ramp_spectra, trip_spectra):
    cint = values["cint_pf"] * 1e-12
    ramp_current = values["ramp_charge_na"] * 1e-9
    slope = values["trip_charge_na"] * 1e-9 / cint
    ramp = cint * values["vref_v"] / ramp_current
    delay = values["tau_cmp_ns"] * 1e-9

    ramp_frequency, trip_frequency = ramp_spectra["frequency"], trip_spectra["frequency"]
    referred = (trip_spectra["inoise_spectrum"] / np.maximum(trip_spectra["onoise_spectrum"], 1e-300)) ** 2

    def terms(ramp_power, trip_power):
        comparator = comparator_jitter(trip_frequency, np.sqrt(trip_power * referred), delay, slope)
        charging = ramp_jitter(ramp_frequency, np.sqrt(ramp_power), ramp, ramp_current)
        return comparator, charging

    comparator, charging = terms(ramp_spectra["onoise_spectrum"] ** 2, trip_spectra["onoise_spectrum"] ** 2)
    reset = reset_jitter(values["kelvin"], cint, slope)
    total = quadrature(comparator, charging, reset)

    # shares, already inside the terms above
    def share(pattern):
        return quadrature(*terms(device_power(ramp_spectra, pattern), device_power(trip_spectra, pattern)))

    resistors = rf"{RESISTORS}|onoise_raux"
    shares = {"xhigh_body_ps": share(r"onoise_raux"), "rdac_resistor_ps": share(resistors)}
    # reference devices carry their names only in the schematic, not in the extraction
    if any(re.fullmatch(REFERENCE, name) for name in trip_spectra):
        reference = rf"{REFERENCE}|{SWITCHES}|{resistors}"
        rest = [np.maximum(spectra["onoise_spectrum"] ** 2 - device_power(spectra, reference), 0)
                for spectra in (ramp_spectra, trip_spectra)]
        shares["reference_ps"] = share(reference)
        shares["without_reference_ps"] = quadrature(*terms(*rest), reset)
    return {
        "period_jitter_ps": total * 1e12,
        "jitter_ppm": total / PERIOD * 1e6,
        "comparator_ps": comparator * 1e12,
        "ramp_ps": charging * 1e12,
        "reset_ps": reset * 1e12,
        **{name: value * 1e12 for name, value in shares.items()},
        "tau_cmp_ns": values["tau_cmp_ns"],
        "ramp_us": ramp * 1e6,
        "slope_mv_per_us": slope * 1e-3,
        "cint_pf": values["cint_pf"],
        "iref_na": values["iref_na"],
    }


def run(folder, header=None, cells=None, pdk_root=None, vdd=None):
    text, extracted = deck(BENCH.read_text(), header, cells, pdk_root, vdd)
    log = simulate(text, folder)
    try:
        values = read_print(log, PRINTED)
        check_operating_point(values)
        figures = estimate(values, read_spectra(folder / "ramp_noise.txt"), read_spectra(folder / "trip_noise.txt"))
    except MeasureError as error:
        raise JitterError(f"{error} (see {log})") from None
    return figures, extracted


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, build/jitter/CORNER unless signoff gives one")
    arguments = parser.parse_args()
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(cells):
        print("jitter: SIGNOFF_HEADER and SIGNOFF_NETLIST go together", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "jitter" / corner)
    pdk_root = os.environ.get("PDK_ROOT")
    if not header and not pdk_root:
        print("jitter: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        figures, extracted = run(folder.resolve(), Path(header).resolve() if header else None,
                                 Path(cells).resolve() if cells else None, pdk_root, os.environ.get("SIGNOFF_VDD"))
    except (JitterError, OSError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    source = "the drawn core's extraction" if extracted else "the schematic"
    print(f"note: estimate at {corner} on {source} with the schematic rdac, from .noise at frozen operating "
          f"points (ngspice has no periodic noise analysis), noise from {LOWEST:g} Hz, nominal code, jitter_ppm "
          "over 1/32.768 kHz; comparator, ramp and reset terms are summed as independent, which overstates "
          "the reference's share")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
