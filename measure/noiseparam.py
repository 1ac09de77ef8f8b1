#!/usr/bin/env python3
"""Noise parameters by the wide-band frequency-variation method.

The method is that of Hu and Sang, "On-Wafer Noise-Parameter Measurement
Using Wide-Band Frequency-Variation Method" (IEEE Transactions on Microwave
Theory and Techniques, 2005), Sections II and IV. The noise temperature of
the two-port is

    Te(Gs) = Tmin + 4*N*T0*|Gs - Gopt|^2 / ((1 - |Gs|^2) * (1 - |Gopt|^2))

with T0 = 290 K and N = Rn*Re(Yopt), the product of the noise resistance
and the optimum source conductance, referred to 100 ohm differential. A
physical two-port has Tmin <= 4*N*T0. With u = 4*N*T0/(1 - |Gopt|^2) and
g = |Gopt| it is linear in three variables once the phase of Gopt is known:

    Te*(1 - |Gs|^2) = X1 + X2*|Gs|^2 + X3*|Gs|*cos(phase(Gs) - phase(Gopt))
    X1 = Tmin + u*g^2,  X2 = u - Tmin,  X3 = -2*u*g

The noise resistance is Rn = Z0*u*|1 + Gopt|^2 / (4*T0).
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

T0 = 290.0
Z0 = 100.0
HEADER = ("freq_hz", "te_k", "gamma_s_re", "gamma_s_im")
WINDOW_TURNS = 2.0
MIN_ROWS = 8
MIN_WINDOW_POINTS = 16
MIN_MATCHED_POINTS = 3
MAX_PHASE_STEP = math.pi / 2
MIN_MISMATCH = 0.05
HOLD_LIMIT = 9.0


class ExtractionError(Exception):
    pass


@dataclass
class Sweep:
    freq: np.ndarray
    te: np.ndarray
    gamma: np.ndarray


@dataclass
class NoiseParameters:
    tmin_k: float
    n: float
    gamma_opt: complex
    held_at: tuple = ()

    @property
    def gamma_opt_mag(self):
        return abs(self.gamma_opt)

    @property
    def gamma_opt_deg(self):
        return math.degrees(math.atan2(self.gamma_opt.imag, self.gamma_opt.real))

    @property
    def rn_ohm(self):
        return Z0 * self.n * abs(1 + self.gamma_opt) ** 2 / (1 - abs(self.gamma_opt) ** 2)


# csv input

def read_sweep(path):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractionError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ExtractionError(f"{path}: not a text file") from None

    if not text.strip():
        raise ExtractionError(f"{path}: empty file")

    # a writer that stopped early leaves the last line open, even when the
    # cut falls inside the last number and the field count still looks right
    if not text.endswith("\n"):
        raise ExtractionError(f"{path}: last line has no line end, file truncated")

    lines = text[:-1].split("\n")
    header = tuple(field.strip() for field in lines[0].rstrip("\r").lstrip("\ufeff").split(","))
    if header != HEADER:
        raise ExtractionError(f"{path}: header is '{lines[0].strip()}', expected '{','.join(HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.rstrip("\r").split(",")
        if len(fields) != len(HEADER):
            raise ExtractionError(f"{path}: line {number} has {len(fields)} fields, expected {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ExtractionError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ExtractionError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(values)

    if len(rows) < MIN_ROWS:
        raise ExtractionError(f"{path}: {len(rows)} data rows, at least {MIN_ROWS} needed")

    data = np.array(rows)
    sweep = Sweep(freq=data[:, 0], te=data[:, 1], gamma=data[:, 2] + 1j * data[:, 3])
    if sweep.freq[0] <= 0 or np.any(np.diff(sweep.freq) <= 0):
        raise ExtractionError(f"{path}: frequencies must be positive and rise from row to row")
    if np.any(np.abs(sweep.gamma) >= 1):
        raise ExtractionError(f"{path}: a source reflection has magnitude 1 or more")
    return sweep


# window of source-phase turns

def unwrapped_source_phase(sweep):
    steps = np.angle(sweep.gamma[1:] * np.conj(sweep.gamma[:-1]))
    if np.any(np.abs(steps) > MAX_PHASE_STEP):
        raise ExtractionError("source phase moves more than a quarter turn between points, sweep too coarse")
    phase = np.concatenate(([0.0], np.cumsum(steps)))
    return phase if phase[-1] >= 0 else -phase


def select_window(mismatched, at, turns=WINDOW_TURNS):
    phase = unwrapped_source_phase(mismatched)
    covered = (phase.max() - phase.min()) / (2 * math.pi)
    if covered < turns:
        raise ExtractionError(f"source phase turns {covered:.2f} times over the data, at least {turns:g} needed")

    # the window is centred on the requested point in source phase and slid
    # inward at the band edges so that it always holds the full turns
    reach = np.maximum.accumulate(phase)
    centre = np.interp(at, mismatched.freq, reach)
    half = math.pi * turns
    low = min(max(centre - half, reach[0]), reach[-1] - 2 * half)
    high = low + 2 * half
    first = max(int(np.searchsorted(reach, low, side="right")) - 1, 0)
    last = min(int(np.searchsorted(reach, high, side="left")), len(reach) - 1)

    span = (phase[first:last + 1].max() - phase[first:last + 1].min()) / (2 * math.pi)
    if span < turns * (1 - 1e-9):
        raise ExtractionError(f"window around {at:g} Hz holds {span:.2f} turns of source phase, at least {turns:g} needed")
    if last + 1 - first < MIN_WINDOW_POINTS:
        raise ExtractionError(f"window around {at:g} Hz holds {last + 1 - first} points, at least {MIN_WINDOW_POINTS} needed")
    return first, last + 1


# fits

def _with_drift(columns, offset):
    return np.column_stack([item for column in columns for item in (column, column * offset)])


def fit_opt_phase(freq, te, gamma, at, scale):
    """Phase of Gopt against frequency, from the sinusoid in the mismatched run beside the matched level."""
    # the |Gs|^2 term stays in the fit. the ladder's |Gs| moves near its
    # cut-off, and without that term Gopt was a degree off at 6 GHz on
    # synthetic data. the matched points keep it apart from the level.
    magnitude = np.abs(gamma)
    offset = (freq - at) / scale
    design = _with_drift([np.ones_like(freq), magnitude ** 2, magnitude * np.cos(np.angle(gamma)),
                          magnitude * np.sin(np.angle(gamma))], offset)
    coef = np.linalg.lstsq(design, te * (1 - magnitude ** 2), rcond=None)[0]

    # X3 is negative, so the fitted sinusoid peaks opposite Gopt
    def phase(frequency):
        step = (np.asarray(frequency) - at) / scale
        return np.arctan2(-(coef[6] + coef[7] * step), -(coef[4] + coef[5] * step))

    return phase


def linear_variables(tmin_k, u, g):
    return tmin_k + u * g * g, u - tmin_k, -2 * u * g


def physical_parameters(x1, x2, x3, phase):
    """Tmin, N, Gopt and the bounds broken, from the linear variables at one frequency."""
    if x3 > 0:
        x3, phase = -x3, phase + math.pi
    total, depth = x1 + x2, -x3

    if total <= 0:
        return None, ("n >= 0",)
    if depth >= total:
        return None, ("|gamma_opt| < 1",)

    root = math.sqrt(total * total - depth * depth)
    u = (total + root) / 2
    g = depth / (total + root)
    tmin_k = u - x2
    four_n_t0 = u * (1 - g * g)
    result = NoiseParameters(tmin_k=tmin_k, n=four_n_t0 / (4 * T0), gamma_opt=complex(g * np.exp(1j * phase)))

    broken = []
    if tmin_k < 0:
        broken.append("tmin >= 0")
    if tmin_k > four_n_t0:
        broken.append("tmin <= 4*n*t0")
    return result, tuple(broken)


def _held_at_magnitude(design, target, g):
    """Best fit inside the bounds for one |Gopt|, as (rss, variables)."""
    # with g fixed the bounds are linear in Tmin and u: 0 <= Tmin <= reach*u
    reach = 1 - g * g
    tmin_column = design[:, 0] - design[:, 2]
    u_column = g * g * design[:, 0] + design[:, 2] - 2 * g * design[:, 4]
    slopes = design[:, [1, 3, 5]]

    # every active set of that cone, the free interior first
    best = None
    for bound, columns in (("free", [tmin_column, u_column]),
                           ("floor", [u_column]),
                           ("ceiling", [reach * tmin_column + u_column]),
                           ("origin", [])):
        matrix = np.column_stack(columns + [slopes])
        coef = np.linalg.lstsq(matrix, target, rcond=None)[0]
        if bound == "free":
            tmin_k, u = coef[0], coef[1]
        elif bound == "floor":
            tmin_k, u = 0.0, coef[0]
        elif bound == "ceiling":
            tmin_k, u = reach * coef[0], coef[0]
        else:
            tmin_k, u = 0.0, 0.0
        if u < 0 or tmin_k < 0 or tmin_k > reach * u * (1 + 1e-12):
            continue
        rss = float(np.sum((matrix @ coef - target) ** 2))
        if best is None or rss < best[0]:
            x1, x2, x3 = linear_variables(tmin_k, u, g)
            best = (rss, np.array([x1, coef[-3], x2, coef[-2], x3, coef[-1]]))
    return best


def _held_fit(design, target):
    """Least squares under the bounds, scanned over |Gopt| and refined by golden section."""
    grid = np.linspace(0.0, 1 - 1e-6, 201)
    fits = [_held_at_magnitude(design, target, g) for g in grid]
    index = int(np.argmin([fit[0] for fit in fits]))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    best = fits[index]

    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        inner = high - ratio * (high - low), low + ratio * (high - low)
        trials = [_held_at_magnitude(design, target, g) for g in inner]
        if trials[0][0] < trials[1][0]:
            high = inner[1]
        else:
            low = inner[0]
        best = min([best] + trials, key=lambda fit: fit[0])
    return best[1], best[0]


def extract(matched, mismatched, at, turns=WINDOW_TURNS):
    """Noise parameters at frequency at (Hz) from the matched and mismatched sweeps."""
    if not math.isfinite(at):
        raise ExtractionError("--at is not a finite frequency")
    low = max(matched.freq[0], mismatched.freq[0])
    high = min(matched.freq[-1], mismatched.freq[-1])
    if not low <= at <= high:
        raise ExtractionError(f"--at {at:g} Hz lies outside the data ({low:g} to {high:g} Hz in both files)")

    # swapped files
    mismatch = float(np.median(np.abs(mismatched.gamma)))
    if mismatch < MIN_MISMATCH or np.median(np.abs(matched.gamma)) > mismatch / 2:
        raise ExtractionError("mismatched source reflection is too small against the matched one, files swapped?")

    first, stop = select_window(mismatched, at, turns)
    window = Sweep(mismatched.freq[first:stop], mismatched.te[first:stop], mismatched.gamma[first:stop])
    inside = (matched.freq >= window.freq[0]) & (matched.freq <= window.freq[-1])
    level = Sweep(matched.freq[inside], matched.te[inside], matched.gamma[inside])
    if len(level.freq) < MIN_MATCHED_POINTS:
        raise ExtractionError(f"matched run has {len(level.freq)} points in the window, at least {MIN_MATCHED_POINTS} needed")

    # the parameters drift linearly in frequency over the window. two turns
    # span about a gigahertz here, where the amplifier's noise parameters are
    # smooth, and a constant fit would leak that drift into the sinusoid and
    # the level. a quadratic term would start to trade off against the
    # sinusoid itself when only two periods are seen.
    scale = (window.freq[-1] - window.freq[0]) / 2

    freq = np.concatenate((window.freq, level.freq))
    gamma = np.concatenate((window.gamma, level.gamma))
    te = np.concatenate((window.te, level.te))

    # phase of gopt
    opt_phase = fit_opt_phase(freq, te, gamma, at, scale)

    # level, depth and swing with the phase fixed
    target = te * (1 - np.abs(gamma) ** 2)
    swing = np.abs(gamma) * np.cos(np.angle(gamma) - opt_phase(freq))
    design = _with_drift([np.ones_like(freq), np.abs(gamma) ** 2, swing], (freq - at) / scale)
    free, residue = np.linalg.lstsq(design, target, rcond=None)[:2]
    free_rss = float(residue[0]) if len(residue) else float(np.sum((design @ free - target) ** 2))

    phase = float(opt_phase(at))
    result, broken = physical_parameters(free[0], free[2], free[4], phase)
    if not broken:
        return result

    # bounds: a fit that rests on a bound is kept only when it matches the
    # data about as well as the free fit, otherwise the data break the bound
    held, held_rss = _held_fit(design, target)
    variance = free_rss / (len(target) - design.shape[1])
    kept, _ = physical_parameters(held[0], held[2], held[4], phase)
    if kept is None or held_rss - free_rss > HOLD_LIMIT * variance:
        detail = ""
        if result is not None:
            detail = f" (free fit tmin {result.tmin_k:.4g} K, 4*n*t0 {4 * T0 * result.n:.4g} K)"
        raise ExtractionError(f"fit cannot meet {' and '.join(broken)}{detail}")
    kept.held_at = broken
    return kept


# command line

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"noiseparam: {message}\n")


def main(argv=None):
    parser = _Parser(description="Noise parameters from matched and mismatched noise temperature sweeps.")
    parser.add_argument("matched", help="CSV of the matched run")
    parser.add_argument("mismatched", help="CSV of the run behind the line")
    parser.add_argument("--at", type=float, required=True, help="frequency in Hz")
    args = parser.parse_args(argv)

    try:
        result = extract(read_sweep(args.matched), read_sweep(args.mismatched), args.at)
    except (ExtractionError, np.linalg.LinAlgError) as error:
        print(f"noiseparam: {error}", file=sys.stderr)
        return 1

    if result.held_at:
        print(f"noiseparam: note: fit rests on {' and '.join(result.held_at)}", file=sys.stderr)
    print(f"tmin_k = {result.tmin_k:.6g}")
    print(f"n = {result.n:.6g}")
    print(f"gamma_opt_mag = {result.gamma_opt_mag:.6g}")
    print(f"gamma_opt_deg = {result.gamma_opt_deg:.6g}")
    print(f"rn_ohm = {result.rn_ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
