"""Threshold shift of one kit transistor, read as the move of its gate voltage at a fixed drain current."""

from __future__ import annotations

import dataclasses
import statistics
from importlib import resources
from pathlib import Path

from ucal.errors import UcalError
from ucal.spice import netlist
from ucal.spice.pool import Job

# probe transistor and options
MODELS = {"p": "pmos_rvt", "n": "nmos_rvt"}
NFIN = 3
LENGTH_M = 2e-08
OPTIONS = "klu"

# The current lies between subthreshold and threshold for both polarities, fresh and shifted by 50 mV, where
# |Vgs| is about 0.23 to 0.30 V.
CURRENT_A = 300e-9

# The step must not divide the 50 mV shift. A step that does puts the fresh and the shifted crossing at the same
# place between two points, so their interpolation errors cancel. At 1, 2.5, 5 and 10 mV the eight shifts agreed
# within 0.1 uV (the PMOS's at 1 and 10 mV to float rounding), which leaves no spread to set a tolerance by.
STEP_V = 0.003
OFFSETS = tuple(range(8))  # eighths of a step added to the start of the sweep
MEASURES = [f"vgate_{offset}" for offset in OFFSETS]

# tolerance of the shift
SIGMAS = 5
# Gate voltages are printed to 0.1 uV, so a spread under ten times that says nothing of the extraction. A 3 mV step
# gives about 20 uV, and a step that divides the shift (5 mV) about 0.01 uV.
ZERO_SPREAD_V = 1e-6
# A noise so large that the tolerance passes a shift off by more than this proves too little.
MAX_TOLERANCE_V = 1e-3


@dataclasses.dataclass(frozen=True)
class Probe:
    """One transistor of the kit card alone in a subcircuit, written as the kit writes its cells, at |Vds| = vdd."""

    polarity: str  # p or n
    models: Path
    vdd: float
    temperature: float
    nfin: int = NFIN

    def __post_init__(self):
        if self.polarity not in MODELS:
            raise UcalError(f"polarity {self.polarity!r} is not p or n")

    @property
    def model(self):
        return MODELS[self.polarity]

    @property
    def cell(self):
        return f"{self.model}_nfin{self.nfin}"

    @property
    def subcircuits(self):
        device = f"M0 d g s b {self.model} L={LENGTH_M:g} nfin={self.nfin}"
        return {self.cell: [f".subckt {self.cell} d g s b", device, f".ends {self.cell}"]}

    def devices(self):
        return netlist.devices(self.subcircuits, self.cell)

    def job(self, view, shifts=None, method=netlist.INSTANCE_OFFSET):
        """The eight sweeps of the device with shifts {device: volts} placed by method, as one run."""
        sign = -1 if self.polarity == "p" else 1
        sweeps = []
        for offset, name in zip(OFFSETS, MEASURES):
            start = STEP_V * offset / len(OFFSETS)
            sweeps += [f"dc vdrive {start:.6g} {self.vdd:g} {STEP_V:g}", f"let current = {-sign} * i(vdrain)",
                       f"meas dc {name} when current={CURRENT_A:g}", "destroy"]
        fields = {"model": self.model, "nfin": self.nfin, "view": view, "current_na": CURRENT_A * 1e9, "vdd": f"{self.vdd:g}",
                  "models": Path(self.models).resolve(), "temp": f"{self.temperature:g}", "options": OPTIONS,
                  "device": netlist.extract(self.subcircuits, self.cell, shifts, method).rstrip(), "cell": self.cell,
                  "sign": sign, "drain": f"{sign * self.vdd:g}", "sweeps": "\n".join(sweeps)}
        deck = resources.files("ucal.decks").joinpath("threshold.sp").read_text().format(**fields)
        return Job(f"threshold.{self.cell}.{view}", deck, list(MEASURES))


def gate_voltages(result):
    """|Vgs| in volts at CURRENT_A for each start offset, from a pool result. The pool has already failed a run whose
    measures are missing, failed or not numbers."""
    if result.error:
        raise UcalError(" ".join(result.error.split()))
    return [result.values[name] for name in MEASURES]


@dataclasses.dataclass(frozen=True)
class Shift:
    """Gate voltages of a fresh and a shifted device at each start offset, in volts."""

    fresh: tuple
    shifted: tuple

    @property
    def shifts(self):
        return [shifted - fresh for fresh, shifted in zip(self.fresh, self.shifted)]

    @property
    def value(self):
        """Positive when the threshold magnitude rises."""
        return statistics.fmean(self.shifts)

    @property
    def noise(self):
        return statistics.stdev(self.shifts)

    @property
    def tolerance(self):
        """SIGMAS times the noise. A spread of zero, or a tolerance as large as the shift itself, cannot tell a
        shift from none, so either is an undecided proof."""
        if self.noise < ZERO_SPREAD_V:
            raise UcalError(f"undecided: the {len(OFFSETS)} step offsets measured the same shift "
                            f"{self.value * 1e3:.4f} mV, so the tolerance would be zero")
        tolerance = SIGMAS * self.noise
        if tolerance > MAX_TOLERANCE_V:
            raise UcalError(f"undecided: the tolerance {tolerance * 1e3:.4f} mV is above {MAX_TOLERANCE_V * 1e3:g} mV, "
                            "so the extraction is too noisy to prove the shift")
        if tolerance >= abs(self.value):
            raise UcalError(f"undecided: the tolerance {tolerance * 1e3:.4f} mV is not below the measured shift "
                            f"{self.value * 1e3:.4f} mV, so it cannot tell a shift from none")
        return tolerance

    def within(self, wanted, reference=None):
        """Whether the shift is wanted volts within the tolerance of reference (by default its own)."""
        return abs(self.value - wanted) <= (self if reference is None else reference).tolerance

    def text(self, label, wanted, reference=None):
        reference = self if reference is None else reference
        return (f"{label} shift measured {self.value * 1e3:.3f} mV, wanted {wanted * 1e3:g} mV within "
                f"{reference.tolerance * 1e3:.4f} mV ({SIGMAS} times the noise {reference.noise * 1e3:.4f} mV "
                f"of {len(OFFSETS)} step offsets)")


def measure(pool, cases):
    """{label: Shift} for cases {label: (probe, shifts)}, all run in one pool run, each probe's fresh run once."""
    if "fresh" in cases:
        raise UcalError("fresh is the name of the unshifted run, so no case may take it")
    jobs = {}
    for label, (probe, shifts) in cases.items():
        if (probe, "fresh") not in jobs:
            jobs[probe, "fresh"] = probe.job("fresh")
        jobs[probe, label] = probe.job(label, shifts)
    results = dict(zip(jobs, pool.run(list(jobs.values()))))

    return {label: Shift(tuple(gate_voltages(results[probe, "fresh"])), tuple(gate_voltages(results[probe, label])))
            for label, (probe, _) in cases.items()}
