# Stand-in for the behavioural model, with its interface only: the real model/hesfir.py replaces this file.
"""Ideal time-mode FIR: complementary tap pulses and an adder that integrates them."""

import copy

POOL = (1, 2, 4, 4)
UNITS_A = (3, 4, 4, 3)
READOUT_UNITS = 10
ADDER_UNITS = 7

TAP_ZERO_NS = 31.0      # tap pulse at zero input, ramp and comparator delay
ADDER_ZERO_NS = 106.8   # adder ramp and delay, so that OUT is about 20 ns at zero input


class Model:
    def __init__(self):
        self.a = [[units / READOUT_UNITS] * pool for units, pool in zip(UNITS_A, POOL)]
        self.g = [ADDER_UNITS / READOUT_UNITS] * 4
        self.cubic = [0.0] * 4

    def tap_width(self, k, plate, x_ns):
        return TAP_ZERO_NS - self.a[k][plate] * x_ns - self.cubic[k] * x_ns**3

    def out_width(self, widths):
        if len(widths) != 4:
            raise ValueError("out_width needs the four tap widths of one period")
        return ADDER_ZERO_NS - sum(g * w for g, w in zip(self.g, widths))

    def with_adder_units(self, k, units):
        changed = copy.deepcopy(self)
        changed.g[k] = units / READOUT_UNITS
        return changed

    def with_plate_gain(self, k, plate, f):
        changed = copy.deepcopy(self)
        changed.a[k][plate] *= f
        return changed

    def coefficients(self):
        return [self.a[k][0] * self.g[k] for k in range(4)]


def nominal():
    return Model()
