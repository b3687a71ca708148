"""Period of osc32k against trim code, temperature and supply.

T = tau_RC + kappa tau1 + tau_SW + tau_buf + tau_rst, with the terms named as in Section II of
the published design (A 0.4-V 0.93-nW/kHz Relaxation Oscillator Exploiting Comparator
Temperature-Dependent Delay). The parameters are measured at one corner or mismatch sample by
the trim bench (tools/trim.py), which writes them to model.json in its run folder.
"""

import json
import math
from dataclasses import MISSING, asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

BITS = 5
TEMPS = (0.0, 27.0, 70.0)
ROOM = 27.0
KELVIN = 273.15
TRIM_VDD = 1.8
TARGET_HZ = 32768.0


class ModelError(ValueError):
    pass


@dataclass
class Model:
    """Parameters of one corner or sample. Times in s, resistances in ohm, charges in C."""

    # rdac bench: ohms of the part common to every code and of each bit's segment, at TEMPS
    fixed: list
    cp: list
    cc: list
    # block benches at 27 C and 1.8 V: the probe code, a second cp code and the probe with cr set
    vref: float          # mean of rtop over the ramp at the probe code
    vref_slope: float    # d ln Vref / d ln R at 27 C, from the two codes
    probe: tuple         # (cp, cc) of the probe code
    c_over_k: float      # Cint / k at cr = 0, slope of tau_RC against R
    range_ratio: float   # Cint at cr = 1 over Cint at cr = 0
    tau_rc0: float       # ramp start, the part of tau_RC that R does not set
    q1: float            # Co VA / k, so tau1 = q1 / Iref
    sw: float            # (VSW - Vref,o) / (A1 Vref), so tau_SW = sw tau_RC
    comp0: float         # comparator delay that Iref does not set
    q_buf: float         # buffer charge at 1.8 V, so tau_buf = q_buf / Iref
    buf0: float
    q_rst: float         # reset-timer charge, so tau_rst = q_rst / Iref
    rst0: float
    # two-point correction from the oscillator at 0 and 70 C at the probe code
    scale: float = 1.0
    tc_offset: float = 0.0   # per C
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.fixed = np.asarray(self.fixed, dtype=float)
        self.cp = np.asarray(self.cp, dtype=float)
        self.cc = np.asarray(self.cc, dtype=float)
        if self.fixed.shape != (len(TEMPS),) or self.cp.shape != (len(TEMPS), BITS) or self.cc.shape != self.cp.shape:
            raise ModelError(f"the rdac needs a fixed part and {BITS} segments a string at each of {TEMPS} C")
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is float and not math.isfinite(float(value)):
                raise ModelError(f"{item.name} is {value}")
        if not (self.vref > 0 and self.c_over_k > 0 and self.range_ratio > 1 and self.q1 >= 0):
            raise ModelError("vref, c_over_k, q1 and range_ratio - 1 must be positive")
        self.probe = tuple(int(value) for value in self.probe)

    # parameters from the block benches

    @classmethod
    def from_blocks(cls, rdac, blocks):
        """rdac: {"fixed", "cp", "cc"} at TEMPS. blocks: {"probe", "second", "range"}, each with the
        code and its measured tau_RC, tau_comp, tau_buf, tau_rst and vref at 27 C and 1.8 V."""
        try:
            probe, second, ranged = (blocks[name] for name in ("probe", "second", "range"))
            codes = [tuple(int(value) for value in block["code"]) for block in (probe, second, ranged)]
            values = [{name: float(block[name]) for name in ("tau_RC", "tau_comp", "tau_buf", "tau_rst", "vref")}
                      for block in (probe, second, ranged)]
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"a block measurement is missing or garbled ({error})") from None
        if codes[0][2] or codes[1][2] or not codes[2][2] or codes[2][:2] != codes[0][:2] or codes[1][1] != codes[0][1]:
            raise ModelError("the blocks are the probe code, a second cp code and the probe code with cr set")
        p, q, r = values
        draft = cls(rdac["fixed"], rdac["cp"], rdac["cc"], vref=p["vref"], vref_slope=0.0, probe=codes[0][:2],
                    c_over_k=1e-12, range_ratio=2.0, tau_rc0=0.0, q1=0.0, sw=0.0, comp0=0.0, q_buf=0.0, buf0=0.0,
                    q_rst=0.0, rst0=0.0)
        low, high = (float(draft.resistance(*code[:2])) for code in codes[:2])
        if abs(high / low - 1) < 0.01:
            raise ModelError("the two cp codes of the blocks differ by under 1% in R")

        # ramp: tau_RC = (Cint / k) R + tau_rc0
        draft.c_over_k = (q["tau_RC"] - p["tau_RC"]) / (high - low)
        draft.tau_rc0 = p["tau_RC"] - draft.c_over_k * low
        draft.range_ratio = (r["tau_RC"] - draft.tau_rc0) / (p["tau_RC"] - draft.tau_rc0)
        draft.vref_slope = math.log(q["vref"] / p["vref"]) / math.log(high / low)
        if not (draft.c_over_k > 0 and draft.range_ratio > 1.05):
            raise ModelError(f"the ramps give Cint/k = {draft.c_over_k:.4g} F and a range ratio of "
                             f"{draft.range_ratio:.4g}, so a block measurement is wrong")
        inverse = [1 / float(draft.iref(*code[:2])) for code in codes]

        # buffers and reset: a part set by Iref and a part that is not
        for name, charge, rest in (("tau_buf", "q_buf", "buf0"), ("tau_rst", "q_rst", "rst0")):
            slope = (q[name] - p[name]) / (inverse[1] - inverse[0])
            setattr(draft, charge, slope)
            setattr(draft, rest, p[name] - slope * inverse[0])

        # comparator: kappa tau1 + tau_SW, with kappa from the last estimate of tau1
        ramps = [draft.c_over_k * ratio * resistance
                 for ratio, resistance in ((1.0, low), (1.0, high), (draft.range_ratio, low))]
        kappas = np.ones(3)
        for _ in range(3):
            matrix = np.array([[1.0, kappa * inverse_current, ramp]
                               for kappa, inverse_current, ramp in zip(kappas, inverse, ramps)])
            draft.comp0, draft.q1, draft.sw = np.linalg.solve(matrix, [p["tau_comp"], q["tau_comp"], r["tau_comp"]])
            kappas = np.array([float(draft.kappa(*code)) for code in codes]) if draft.q1 > 0 else np.ones(3)
        draft.__post_init__()
        return draft

    # storage

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ModelError(f"{path}: {error}") from None
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls) if item.default is MISSING and item.default_factory is MISSING}
        if missing := required - set(record):
            raise ModelError(f"{path} has no {', '.join(sorted(missing))}")
        try:
            return cls(**{key: value for key, value in record.items() if key in names})
        except (TypeError, ValueError) as error:
            raise ModelError(f"{path}: {error}") from None

    def save(self, path):
        record = asdict(self)
        for name in ("fixed", "cp", "cc"):
            record[name] = getattr(self, name).tolist()
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    # resistor and reference

    def resistance(self, cp, cc, temp=ROOM):
        """R of the rdac, quadratic in temperature through the rdac bench's three points."""
        cp, cc = np.asarray(cp), np.asarray(cc)
        if np.any((cp < 0) | (cp >= 2 ** BITS) | (cc < 0) | (cc >= 2 ** BITS)):
            raise ModelError("cp and cc lie in 0 to 31")
        if np.ndim(temp):
            raise ModelError("the model takes one temperature at a time")
        shape = np.broadcast(cp, cc).shape
        cp, cc = np.broadcast_to(cp, shape).ravel(), np.broadcast_to(cc, shape).ravel()
        at_temps = self.fixed[:, None] + np.zeros((1, cp.size))
        for bit in range(BITS):
            at_temps = at_temps + np.outer(self.cp[:, bit], (cp >> bit) & 1)
            at_temps = at_temps + np.outer(self.cc[:, bit], (cc >> bit) & 1)
        return (_lagrange(float(temp)) @ at_temps).reshape(shape)

    def compound_tc(self, cp, cc):
        """Box TC of the rdac from 0 to 70 C, ppm/C of its ohms at 27 C."""
        low, high = self.resistance(cp, cc, TEMPS[0]), self.resistance(cp, cc, TEMPS[-1])
        return (high - low) / (TEMPS[-1] - TEMPS[0]) / self.resistance(cp, cc) * 1e6

    def vref_at(self, cp, cc, temp=ROOM):
        """Vref = n UT ln(beta), PTAT, with the weak pull of the current level on it."""
        ratio = self.resistance(cp, cc, temp) / self.resistance(*self.probe, temp)
        return self.vref * (temp + KELVIN) / (ROOM + KELVIN) * ratio ** self.vref_slope

    def iref(self, cp, cc, temp=ROOM):
        return self.vref_at(cp, cc, temp) / self.resistance(cp, cc, temp)

    # terms

    def tau_rc(self, cp, cc, cr, temp=ROOM):
        """Cint R / k: the ramp from the end of reset to vint = Vref at k Iref."""
        cint = np.where(np.asarray(cr) == 1, self.range_ratio, 1.0)
        return self.c_over_k * cint * self.resistance(cp, cc, temp) + self.tau_rc0

    def tau1(self, cp, cc, temp=ROOM):
        """ro Co of the CG stage, Co VA / (k Iref)."""
        return self.q1 / self.iref(cp, cc, temp)

    def kappa(self, cp, cc, cr, temp=ROOM):
        """Share of tau1 that the finite bandwidth adds to a ramp of length tau_tot (Fig. 3)."""
        tau1 = self.tau1(cp, cc, temp)
        return 1.0 - np.exp(-self.tau_rc(cp, cc, cr, temp) / np.maximum(tau1, 1e-15))

    def tau_sw(self, cp, cc, cr, temp=ROOM):
        """(VSW - Vref,o) Cint / (Iref A1), which goes as Cint R."""
        return self.sw * (self.tau_rc(cp, cc, cr, temp) - self.tau_rc0) + self.comp0

    def tau_buf(self, cp, cc, temp=ROOM, vdd=TRIM_VDD):
        """Starved stages swinging vdd / 2 at multiples of Iref."""
        return self.q_buf * vdd / TRIM_VDD / self.iref(cp, cc, temp) + self.buf0

    def tau_rst(self, cp, cc, temp=ROOM):
        """Timer capacitor charged by 3 Iref to a threshold near vbn."""
        return self.q_rst / self.iref(cp, cc, temp) + self.rst0

    def terms(self, cp, cc, cr, temp=ROOM, vdd=TRIM_VDD):
        return {"tau_RC": self.tau_rc(cp, cc, cr, temp),
                "kappa tau1": self.kappa(cp, cc, cr, temp) * self.tau1(cp, cc, temp),
                "tau_SW": self.tau_sw(cp, cc, cr, temp),
                "tau_buf": self.tau_buf(cp, cc, temp, vdd),
                "tau_rst": self.tau_rst(cp, cc, temp)}

    def period(self, cp, cc, cr, temp=ROOM, vdd=TRIM_VDD, corrected=True):
        total = sum(self.terms(cp, cc, cr, temp, vdd).values())
        if corrected:
            total = total * self.scale * (1 + self.tc_offset * (np.asarray(temp) - ROOM))
        return total

    def frequency(self, cp, cc, cr, temp=ROOM, vdd=TRIM_VDD, corrected=True):
        return 1.0 / self.period(cp, cc, cr, temp, vdd, corrected)

    # two-point trim

    def correct(self, low, high, code, temps=(TEMPS[0], TEMPS[-1])):
        """Period scale and TC offset that make the model meet two measured periods at one code."""
        ratios = [measured / self.period(*code, temp, corrected=False) for measured, temp in zip((low, high), temps)]
        slope = (ratios[1] - ratios[0]) / (temps[1] - temps[0])
        self.scale = ratios[0] + slope * (ROOM - temps[0])
        self.tc_offset = slope / self.scale
        return self.scale, self.tc_offset

    def drift(self, cp, cc, cr, temps, vdd=TRIM_VDD):
        """Box drift in ppm/C over temps at vdd, against the frequency at 27 C and 1.8 V."""
        found = np.array([self.frequency(cp, cc, cr, temp, vdd) for temp in temps])
        return (found.max(axis=0) - found.min(axis=0)) / self.frequency(cp, cc, cr) / (max(temps) - min(temps)) * 1e6

    def tc(self, cp, cc, cr):
        """Frequency TC from 0 to 70 C in ppm/C, signed."""
        low, high = (self.frequency(cp, cc, cr, temp) for temp in (TEMPS[0], TEMPS[-1]))
        return (high - low) / (TEMPS[-1] - TEMPS[0]) / self.frequency(cp, cc, cr) * 1e6


def _lagrange(temp):
    weights = []
    for node in TEMPS:
        weight = 1.0
        for other in TEMPS:
            if other != node:
                weight *= (temp - other) / (node - other)
        weights.append(weight)
    return np.array(weights)
