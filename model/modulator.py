"""The modulator cycle with the shared OTA's errors and noise, in volts of differential signal."""

import dataclasses
import json
import math
import numbers
from pathlib import Path

import numpy as np
from scipy import integrate

BOLTZMANN = 1.380649e-23
CYCLE_RATE = 256e3
BAND = (10.0, 1000.0)

NOISE_TERMS = ("ktc_cs1", "ktc_reset", "ota_thermal", "ota_flicker", "ktc_cs2", "ktc_adder")
EFFECTS = ("gain", "settling", "residue", "offsets", "clipping")
ALL = frozenset(NOISE_TERMS + EFFECTS)

POSITIVE = ("temperature_k", "full_scale_v", "cs1_f", "ci1_f", "cs2_f", "ci2_f", "cp_f", "ca0_f", "ca1_f",
            "ca2_f", "c_sum_f", "ota_gain", "tau1_s", "tau2_s", "slew_v_s", "phase_s", "swing_v")
NOT_NEGATIVE = ("ota_thermal_v2_hz", "ota_flicker_v2")
# signed, as simulated, but a reset never leaves all of what it resets
FRACTIONS = ("residue_out", "residue_in")


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Modulator parameters at one corner, SI units, differential voltages and one-side capacitors."""

    temperature_k: float
    full_scale_v: float
    cs1_f: float
    ci1_f: float
    cs2_f: float
    ci2_f: float
    cp_f: float
    ca0_f: float
    ca1_f: float
    ca2_f: float
    c_sum_f: float
    ota_gain: float
    ota_offset_v: float
    ota_thermal_v2_hz: float
    ota_flicker_v2: float
    tau1_s: float
    tau2_s: float
    slew_v_s: float
    phase_s: float
    residue_out: float
    residue_in: float
    comparator_offset_v: float
    swing_v: float

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            # bool is an int to Python, and a JSON true is no number of ours
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"{field.name} is {value!r}, not a finite number")
            object.__setattr__(self, field.name, float(value))
        for name in POSITIVE:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} is {getattr(self, name)!r}, and it must be positive")
        for name in NOT_NEGATIVE:
            if getattr(self, name) < 0:
                raise ValueError(f"{name} is {getattr(self, name)!r}, and it must not be negative")
        for name in FRACTIONS:
            if not abs(getattr(self, name)) < 1:
                raise ValueError(f"{name} is {getattr(self, name)!r}, and it must lie between -1 and 1")

    @classmethod
    def from_json(cls, source):
        """Parameters from a JSON file or from a dict with exactly the field names as keys."""
        if isinstance(source, dict):
            values = source
        else:
            try:
                values = json.loads(Path(source).read_text())
            except json.JSONDecodeError as error:
                raise ValueError(f"{source}: {error}") from error
        if not isinstance(values, dict):
            raise ValueError("the parameters must be a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - values.keys())
        unknown = sorted(values.keys() - names)
        if missing:
            raise ValueError(f"missing parameters: {', '.join(missing)}")
        if unknown:
            raise ValueError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**values)

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=2) + "\n"

    @classmethod
    def nominal(cls):
        return nominal()


def nominal():
    """Typical values of the first cut at 27 C."""
    return Parameters(
        temperature_k=300.15,
        full_scale_v=0.4,
        cs1_f=1.25e-12,
        ci1_f=2.5e-12,
        cs2_f=0.25e-12,
        ci2_f=1.0e-12,
        cp_f=0.25e-12,
        ca0_f=50e-15,
        ca1_f=100e-15,
        ca2_f=400e-15,
        c_sum_f=0.6e-12,
        ota_gain=2000.0,
        ota_offset_v=0.0,
        ota_thermal_v2_hz=2e-15,
        ota_flicker_v2=1e-11,
        tau1_s=150e-9,
        tau2_s=100e-9,
        slew_v_s=2.5e6,
        phase_s=1.92e-6,
        residue_out=1e-4,
        residue_in=1e-4,
        comparator_offset_v=0.0,
        swing_v=0.7,
    )


def check_terms(terms):
    """Noise terms and effects by name, all of them by default. With none, run() is the ideal loop of model/loop.py."""
    if isinstance(terms, str):
        raise ValueError(f"terms is a set of names, not the string {terms!r}")
    terms = frozenset(terms)
    unknown = sorted(terms - ALL)
    if unknown:
        raise ValueError(f"unknown terms: {', '.join(unknown)}")
    return terms


def settle(target, start, tau, slew, time):
    """Output at the end of a phase that starts at start and settles toward target.

    The OTA slews while the remaining step is larger than slew * tau and settles linearly after.
    With D = target - start, the error left at the end of the phase of length T is

        |D| <= slew tau:   D exp(-T / tau)
        otherwise:         t_s = |D| / slew - tau of slewing, then
                           sign(D) slew tau exp(-(T - t_s) / tau)   if t_s < T
                           and the output only reaches start + sign(D) slew T   if not

    which is the settling model of "Behavioral modeling of switched-capacitor sigma-delta
    modulators" (Malcovati et al., IEEE Trans. Circuits and Systems I, 2003), section on the integrator.
    """
    step = target - start
    if abs(step) <= slew * tau:
        return target - step * math.exp(-time / tau)
    slewing = abs(step) / slew - tau
    if slewing < time:
        return target - math.copysign(slew * tau * math.exp(-(time - slewing) / tau), step)
    return start + math.copysign(slew * time, step)


def flicker(cycles, coefficient, generator, rate=CYCLE_RATE):
    """A sequence with the one-sided PSD coefficient / f, shaped from white noise over the record."""
    white = generator.standard_normal(cycles)
    if cycles < 2:
        return np.zeros(cycles)
    frequencies = np.fft.rfftfreq(cycles, 1 / rate)
    shape = np.zeros_like(frequencies)
    # unit white noise has the one-sided PSD 2 / rate
    shape[1:] = np.sqrt(coefficient * rate / (2 * frequencies[1:]))
    return np.fft.irfft(np.fft.rfft(white) * shape, cycles)


def alternating(cycles, first=0):
    """Chop states 0, 1, 0, ... (or 1, 0, 1, ... from first = 1), one a cycle, as the phase generator toggles them."""
    if first not in (0, 1) or isinstance(first, bool):
        raise ValueError(f"the first chop state is {first!r}, not 0 or 1")
    if cycles < 0:
        raise ValueError(f"a negative number of cycles, {cycles}")
    return (np.arange(cycles) + first) % 2


def chop_signs(chop, cycles):
    """+1 for each cycle in chop state 0 and -1 for state 1, or None for the unchopped modulator."""
    if chop is None:
        return None
    states = np.asarray(chop)
    if states.ndim != 1 or len(states) != cycles:
        raise ValueError(f"chop holds {states.size} states in shape {states.shape}, for {cycles} cycles")
    if states.dtype.kind not in "biuf" or not np.all((states == 0) | (states == 1)):
        raise ValueError("a chop state is not 0 or 1")
    return 1.0 - 2.0 * states.astype(float)


def noise_sequences(parameters, cycles, seed, terms=ALL, signs=None):
    """The errors added in each cycle: e1 at integrator 1, e2 at integrator 2, and the comparator's.

    e1 and e2 are referred to each integrator's input, the comparator's to the loop (the sum
    node's volts times c_sum / ca0). Every term draws from its own stream of the seed, so a
    term's sequence does not depend on which others are on. signs, from chop_signs(), multiply
    the OTA's offset and flicker noise in each cycle, because the chopper turns the OTA around.
    """
    p = parameters
    terms = check_terms(terms)
    streams = np.random.SeedSequence(seed).spawn(len(NOISE_TERMS))
    generators = {name: np.random.Generator(np.random.PCG64(stream)) for name, stream in zip(NOISE_TERMS, streams)}
    kt = BOLTZMANN * p.temperature_k
    gain1 = 1 + p.cp_f / p.cs1_f
    gain2 = 1 + p.cp_f / p.cs2_f
    adder_gain = p.c_sum_f / p.ca0_f
    e1, e2, comparator = np.zeros(cycles), np.zeros(cycles), np.zeros(cycles)

    if "ktc_cs1" in terms:
        e1 += math.sqrt(4 * kt / p.cs1_f) * generators["ktc_cs1"].standard_normal(cycles)
    if "ktc_reset" in terms:
        e1 += math.sqrt(2 * kt * p.cp_f / p.cs1_f ** 2) * generators["ktc_reset"].standard_normal(cycles)
    if "ota_thermal" in terms:
        draws = generators["ota_thermal"].standard_normal((2, cycles))
        e1 += gain1 * math.sqrt(p.ota_thermal_v2_hz / (4 * p.tau1_s)) * draws[0]
        e2 += gain2 * math.sqrt(p.ota_thermal_v2_hz / (4 * p.tau2_s)) * draws[1]
    if "ota_flicker" in terms:
        # one OTA, and its flicker noise barely moves between the two phases of a cycle
        sequence = flicker(cycles, p.ota_flicker_v2, generators["ota_flicker"])
        if signs is not None:
            sequence = signs * sequence
        e1 += gain1 * sequence
        e2 += gain2 * sequence
    if "ktc_cs2" in terms:
        e2 += math.sqrt(4 * kt / p.cs2_f) * generators["ktc_cs2"].standard_normal(cycles)
    if "ktc_adder" in terms:
        comparator += adder_gain * math.sqrt(2 * kt / p.c_sum_f) * generators["ktc_adder"].standard_normal(cycles)

    # The OTA's offset is the input v(inp) - v(inn) that balances its outputs, and its inp sits on
    # the negative sum node, so it leaves vx = -offset and takes (1 + cp/cs) offset from the input,
    # each with the chop sign when chopped.
    # The comparator decides high above its own offset.
    if "offsets" in terms:
        offset = p.ota_offset_v if signs is None else signs * p.ota_offset_v
        e1 -= gain1 * offset
        e2 -= gain2 * offset
        comparator -= adder_gain * p.comparator_offset_v
    return e1, e2, comparator


def run(u, parameters, seed, terms=ALL, y1_start=0.0, y2_start=0.0, chop=None):
    """Bits v[n] and the integrator outputs at the end of P1 and P2 of each cycle, for inputs u[n].

    chop is None for the unchopped modulator, or the chop state (0 or 1) of each cycle. The chop
    sign s[n] is +1 in state 0 and -1 in state 1 (always +1 unchopped), and the OTA's offset leaves
    its input at vx[n] = -s[n] offset in both phases of cycle n, because P1 and P2 follow one R1.

    Decision in R1, from the outputs of the previous cycle:
        v[n] = sign(u[n] + a1 y1[n] + a2 y2[n] + (c_sum / ca0) (adder noise - comparator offset))

    P1. During a phase the OTA input sits at x = -y / A + vx[n]. Ci1 keeps its charge from the
    previous P1, Cp is discharged by the reset and Cs1 holds -Cs1 u[n], so the charge at the
    OTA input is conserved as
        Ci1 (x[n-1] - y1[n]) - Cs1 u[n] = Ci1 (x[n] - y1[n+1]) + Cs1 (x[n] - v[n] FS) + Cp x[n]
    which gives
        target1 = [(1 + 1/A) y1[n] + k1 (u[n] + e1[n] - v[n] FS) + vx[n] - vx[n-1]] / (1 + (1 + k1 + cp/ci1) / A)
    with (1 + cp/cs1) vx[n] inside e1[n]. Settling from residue_out * y2[n] over the phase, and
    clipping at the swing, give y1[n+1].

    P2. Cs2 samples y1[n+1] against vcmi in P1 and meets the OTA input in P2 of the same cycle,
    in the same chop state, so its charge carries no vx of another cycle:
        Ci2 (x[n-1] - y2[n]) - Cs2 y1[n+1] = Ci2 (x[n] - y2[n+1]) + Cs2 x[n] + Cp x[n]
        target2 = [(1 + 1/A) y2[n] + k2 (y1[n+1] + e2[n]) + vx[n] - vx[n-1]] / (1 + (1 + k2 + cp/ci2) / A)
    with (1 + cp/cs2) vx[n] inside e2[n], and settling from residue_out * y1[n+1] gives y2[n+1].

    Unchopped, vx[n] - vx[n-1] is zero and the offset is a DC input of -(1 + cp/cs1) offset.
    Chopped, it toggles, and each output is its capacitor's charge state plus the vx of its
    phase. The comparator then sees a1 vx1 + a2 vx2 on top of the charge states, where vx1 = vx2 =
    vx[n-1] of the previous cycle's P1 and P2 (about 10 offsets at fs/2), and the clipping acts on
    the output with vx in it. The cycle before the
    first is taken in the other chop state, as toggling leaves it, and y1_start and y2_start are
    its outputs. The flicker noise is left out of vx, because its few microvolts would move the
    comparator by far less than the loop's own quantization does.

    What the reset leaves of the other integrator's output on the OTA input node, residue_in
    times that output, adds its charge on Cp to the integrator, so (cp/cs) residue_in y is
    added to e1 or e2.
    """
    p = parameters
    terms = check_terms(terms)
    u = np.asarray(u, dtype=float)
    cycles = len(u)
    signs = chop_signs(chop, cycles)
    e1, e2, comparator = noise_sequences(p, cycles, seed, terms, signs)

    # loop coefficients
    k1, k2 = p.cs1_f / p.ci1_f, p.cs2_f / p.ci2_f
    a1, a2 = p.ca1_f / p.ca0_f, p.ca2_f / p.ca0_f
    full_scale = p.full_scale_v
    inverse_gain = 1 / p.ota_gain if "gain" in terms else 0.0
    hold = 1 + inverse_gain
    denominator1 = 1 + (1 + k1 + p.cp_f / p.ci1_f) * inverse_gain
    denominator2 = 1 + (1 + k2 + p.cp_f / p.ci2_f) * inverse_gain

    settling = "settling" in terms
    residue = "residue" in terms
    residue_out = p.residue_out if residue else 0.0
    carry1 = p.cp_f / p.cs1_f * p.residue_in
    carry2 = p.cp_f / p.cs2_f * p.residue_in
    tau1, tau2, slew, phase = p.tau1_s, p.tau2_s, p.slew_v_s, p.phase_s
    swing = p.swing_v if "clipping" in terms else math.inf

    # vx[n] - vx[n-1] of the chopped offset
    steps = None
    if signs is not None and "offsets" in terms and cycles:
        vx = -signs * p.ota_offset_v
        steps = np.diff(vx, prepend=-vx[0]).tolist()

    bits, y1_out, y2_out = np.empty(cycles), np.empty(cycles), np.empty(cycles)
    inputs, e1, e2, comparator = u.tolist(), e1.tolist(), e2.tolist(), comparator.tolist()
    y1, y2 = float(y1_start), float(y2_start)
    for n in range(cycles):
        sample = inputs[n]
        v = 1.0 if sample + a1 * y1 + a2 * y2 + comparator[n] >= 0 else -1.0

        # P1, integrator 1
        error1 = e1[n]
        if residue:
            error1 += carry1 * y2
        charge = hold * y1 + k1 * (sample + error1 - v * full_scale)
        if steps is not None:
            charge += steps[n]
        target = charge / denominator1
        if settling:
            target = settle(target, residue_out * y2, tau1, slew, phase)
        y1 = min(max(target, -swing), swing)

        # P2, integrator 2
        error2 = e2[n]
        if residue:
            error2 += carry2 * y1
        charge = hold * y2 + k2 * (y1 + error2)
        if steps is not None:
            charge += steps[n]
        target = charge / denominator2
        if settling:
            target = settle(target, residue_out * y1, tau2, slew, phase)
        y2 = min(max(target, -swing), swing)

        bits[n], y1_out[n], y2_out[n] = v, y1, y2
    return bits, y1_out, y2_out


def inband_noise(parameters, band=BAND, fs=CYCLE_RATE, chop=False):
    """Expected input-referred power of each noise term in the band, V^2.

    The loop passes e1 with a gain of 1 in the band, e2 with z^-1 (1 - z^-1) / k1 and the
    comparator's error with (1 - z^-1)^2, so only the terms of integrator 1 matter. With chop,
    the OTA's flicker noise is multiplied by (-1)^n, which moves its coefficient / f to
    coefficient / (fs/2 - f), and the band keeps only the tail of that.
    """
    p = parameters
    low, high = band
    kt = BOLTZMANN * p.temperature_k
    k1 = p.cs1_f / p.ci1_f
    gain1 = (1 + p.cp_f / p.cs1_f) ** 2
    gain2 = (1 + p.cp_f / p.cs2_f) ** 2
    white = 2 * (high - low) / fs

    def shaped(psd_shape, order):
        # one-sided PSD times |1 - z^-1|^(2 order), integrated over the band
        def density(f):
            return psd_shape(f) * (2 - 2 * math.cos(2 * math.pi * f / fs)) ** order
        return integrate.quad(density, low, high, limit=200)[0]

    if chop:
        flicker_first = math.log((fs / 2 - low) / (fs / 2 - high))
        flicker_second = shaped(lambda f: 1 / (fs / 2 - f), 1) / k1 ** 2
    else:
        flicker_first = math.log(high / low)
        flicker_second = shaped(lambda f: 1 / f, 1) / k1 ** 2
    second = shaped(lambda f: 2 / fs, 1) / k1 ** 2
    adder = shaped(lambda f: 2 / fs, 2)
    thermal1 = p.ota_thermal_v2_hz / (4 * p.tau1_s)
    thermal2 = p.ota_thermal_v2_hz / (4 * p.tau2_s)
    return {
        "ktc_cs1": 4 * kt / p.cs1_f * white,
        "ktc_reset": 2 * kt * p.cp_f / p.cs1_f ** 2 * white,
        "ota_thermal": gain1 * thermal1 * white + gain2 * thermal2 * second,
        "ota_flicker": p.ota_flicker_v2 * (gain1 * flicker_first + gain2 * flicker_second),
        "ktc_cs2": 4 * kt / p.cs2_f * second,
        "ktc_adder": 2 * kt / p.c_sum_f * (p.c_sum_f / p.ca0_f) ** 2 * adder,
    }


def input_offset(parameters, chop=False):
    """DC input offset that the OTA's offset leaves, V: -(1 + cp/cs1) offset unchopped, none chopped.

    Chopped, the offset's charge sums to zero over every pair of cycles. The charge that the
    chopper and the network's own switches inject is not in the model.
    """
    if chop:
        return 0.0
    return -(1 + parameters.cp_f / parameters.cs1_f) * parameters.ota_offset_v
