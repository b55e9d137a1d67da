"""Behavioural model of the hesfir filter on pulse widths in ns."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

POOL = (1, 2, 4, 4)
SAMPLE_RATE = 5e6
ADDER_UNITS = 7
INPUT_RANGE_NS = (0.0, 40.0)
NOTCH_BAND = (1.25e6, 1.5e6)


@dataclass(frozen=True)
class Model:
    # Tap k's plate p gives w = z[k][p] - a[k][p] * (x + c2[k] x^2 + c3[k] x^3). The adder gives
    # OUT = O + sum_k g[k] (z[k][0] - w_k), so O is the output at zero input with every tap on its
    # first plate, and each slot's own z shows in the zero-input pattern.
    z: tuple
    a: tuple
    c2: tuple
    c3: tuple
    g: tuple
    offset: float
    jitter: float = 0.0

    def __post_init__(self):
        for name in ("z", "a"):
            sizes = tuple(len(plates) for plates in getattr(self, name))
            if sizes != POOL:
                raise ValueError(f"{name} has {sizes} plates, not {POOL}")
        for name in ("c2", "c3", "g"):
            if len(getattr(self, name)) != 4:
                raise ValueError(f"{name} needs one value for each of the 4 taps")

    # taps and adder

    def polynomial(self, k, x_ns):
        x = np.asarray(x_ns, float)
        return x + self.c2[k] * x**2 + self.c3[k] * x**3

    def tap_width(self, k, plate, x_ns):
        return self.z[k][plate] - self.a[k][plate] * self.polynomial(k, x_ns)

    def out_width(self, widths):
        return self.offset + sum(self.g[k] * (self.z[k][0] - widths[k]) for k in range(4))

    # variants

    def with_adder_units(self, k, units):
        g = list(self.g)
        g[k] *= units / ADDER_UNITS
        return replace(self, g=tuple(g))

    def with_plate_gain(self, k, plate, factor):
        a = [list(plates) for plates in self.a]
        a[k][plate] *= factor
        return replace(self, a=tuple(tuple(plates) for plates in a))

    def with_jitter(self, rms_ns):
        return replace(self, jitter=rms_ns)

    # coefficients

    def coefficients(self):
        return [self.a[k][0] * self.g[k] for k in range(4)]

    def slope(self, k):
        """Least-squares slope of the gain polynomial over the input range, as the gain row takes it."""
        x = np.linspace(*INPUT_RANGE_NS, 401)
        return float(np.polyfit(x, self.polynomial(k, x), 1)[0])

    def effective_coefficients(self):
        """b_k over the input range, each tap's gain averaged over its plates."""
        return [self.g[k] * float(np.mean(self.a[k])) * self.slope(k) for k in range(4)]

    # sequences

    def widths(self, inputs, rng=None):
        """Output width of every period for inputs x[n] from period 0, earlier inputs zero. Period n
        is slot n mod 4, and tap k reads the plate that captured x[n - k]."""
        x = np.asarray(inputs, float)
        out = np.empty(len(x))
        for n in range(len(x)):
            taps = []
            for k in range(4):
                held = x[n - k] if n >= k else 0.0
                taps.append(self.tap_width(k, (n - k) % POOL[k], held))
            out[n] = self.out_width(taps)
        if rng is not None and self.jitter > 0:
            out = out + rng.normal(0.0, self.jitter, len(out))
        return out

    def frequency_response(self, frequencies, coefficients=None):
        f = np.asarray(frequencies, float)
        b = self.effective_coefficients() if coefficients is None else coefficients
        return sum(bk * np.exp(-2j * np.pi * f * k / SAMPLE_RATE) for k, bk in enumerate(b))

    def notch(self):
        """(depth in dB below DC, frequency) of the deepest response in the notch band."""
        b = self.effective_coefficients()
        dc = abs(sum(b))

        def level(f):
            return float(abs(self.frequency_response(f, b))) / dc

        grid = np.linspace(*NOTCH_BAND, 2001)
        levels = np.abs(self.frequency_response(grid, b)) / dc
        start = grid[int(np.argmin(levels))]
        step = grid[1] - grid[0]
        low, high = max(NOTCH_BAND[0], start - step), min(NOTCH_BAND[1], start + step)
        best = optimize.minimize_scalar(level, bounds=(low, high), method="bounded", options={"xatol": 1e-3})
        f = best.x if best.fun < level(start) else start
        return -20 * math.log10(max(level(f), 1e-15)), float(f)

    def notch_db(self):
        return self.notch()[0]

    def sndr_db(self, frequency=50e3, peak_to_peak_ns=40.0, cycles=10, seed=1):
        """SNDR of a sine filling the input range, with the plate pattern and jitter, against a fitted
        sine at the known frequency. The record starts three periods early, so every output has its
        four inputs."""
        per_cycle = SAMPLE_RATE / frequency
        count = int(round(cycles * per_cycle))
        n = np.arange(-3, count)
        mean = np.mean(INPUT_RANGE_NS)
        x = mean + peak_to_peak_ns / 2 * np.sin(2 * np.pi * frequency * n / SAMPLE_RATE)
        y = self.widths(x, np.random.default_rng(seed))[3:]
        phase = 2 * np.pi * frequency * n[3:] / SAMPLE_RATE
        basis = np.column_stack([np.ones(count), np.sin(phase), np.cos(phase)])
        fit, *_ = np.linalg.lstsq(basis, y, rcond=None)
        residual = y - basis @ fit
        signal = (fit[1] ** 2 + fit[2] ** 2) / 2
        return 10 * math.log10(signal / max(float(np.mean(residual**2)), 1e-30))


def uniform(z, a, g, offset, c2=0.0, c3=0.0, jitter=0.0):
    """A model whose plates of a tap are equal; z, a and g are one value a tap."""
    return Model(z=tuple((z[k],) * POOL[k] for k in range(4)), a=tuple((a[k],) * POOL[k] for k in range(4)),
                 c2=(c2,) * 4, c3=(c3,) * 4, g=tuple(g), offset=offset, jitter=jitter)


def nominal():
    """Ideal unit ratios, a 31 ns tap pulse and a 20 ns output at zero input."""
    return uniform(z=(31.0,) * 4, a=(0.3, 0.4, 0.4, 0.3), g=(0.7,) * 4, offset=20.0)
