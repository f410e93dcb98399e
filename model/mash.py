#-------------------------------------------------------------------------------
# mash.py  bit-exact MASH 1-1-1 reference model
#-------------------------------------------------------------------------------
import numbers

import numpy as np

WIDTH = 16
MODULUS = 1 << WIDTH
MASK = MODULUS - 1
Y_MIN = -3
Y_MAX = 4


#-------------------------------------------------------------------------------
# Input checks
#-------------------------------------------------------------------------------
def check_frac(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise TypeError(f"frac must be an integer, got {value!r}")
    value = int(value)
    if not 0 <= value <= MASK:
        raise ValueError(f"frac {value} is outside 0..{MASK}")
    return value


def check_frac_array(values):
    values = np.asarray(values)
    if values.ndim != 1:
        raise ValueError("frac sequence must be one-dimensional")
    if values.size and values.dtype.kind not in "iu":
        raise TypeError(f"frac sequence must hold integers, got {values.dtype}")
    values = values.astype(np.int64)
    if values.size and (values.min() < 0 or values.max() > MASK):
        raise ValueError(f"frac sequence leaves 0..{MASK}")
    return values


#-------------------------------------------------------------------------------
# Cycle model
#-------------------------------------------------------------------------------
class Mash111:

    def __init__(self):
        self.clear()

    def clear(self):
        self.acc1 = 0
        self.acc2 = 0
        self.acc3 = 0
        self.carry2_1 = 0
        self.carry3_1 = 0
        self.carry3_2 = 0
        self.y = 0

    def step(self, frac):
        frac = check_frac(frac)

        sum1 = self.acc1 + frac
        carry1 = sum1 >> WIDTH
        self.acc1 = sum1 & MASK

        sum2 = self.acc2 + self.acc1
        carry2 = sum2 >> WIDTH
        self.acc2 = sum2 & MASK

        sum3 = self.acc3 + self.acc2
        carry3 = sum3 >> WIDTH
        self.acc3 = sum3 & MASK

        self.y = (carry1
                  + (carry2 - self.carry2_1)
                  + (carry3 - 2 * self.carry3_1 + self.carry3_2))
        self.carry2_1 = carry2
        self.carry3_2 = self.carry3_1
        self.carry3_1 = carry3
        return self.y

    def edge(self, frac, clear=False, enable=True):
        # clear wins over enable, and a disabled edge holds y and the state
        if clear:
            self.clear()
        elif enable:
            self.step(frac)
        return self.y


#-------------------------------------------------------------------------------
# Whole-sequence model
#-------------------------------------------------------------------------------
def run(frac, cycles=None):
    """Output y for enabled edges after a clear, as an int8 array.

    frac is one code held for `cycles` edges, or a sequence with one code per
    edge. The carries are taken from running totals of each accumulator input,
    which gives the same bits as Mash111 without a Python loop.
    """
    if cycles is None:
        codes = check_frac_array(frac)
    else:
        if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
            raise TypeError("cycles must be an integer")
        if cycles < 0:
            raise ValueError("cycles must not be negative")
        codes = np.full(int(cycles), check_frac(frac), dtype=np.int64)

    total1 = np.cumsum(codes)
    acc1 = total1 & MASK
    total2 = np.cumsum(acc1)
    acc2 = total2 & MASK
    total3 = np.cumsum(acc2)

    carry1 = np.diff(total1 >> WIDTH, prepend=0)
    carry2 = np.diff(total2 >> WIDTH, prepend=0)
    carry3 = np.diff(total3 >> WIDTH, prepend=0)

    first = np.diff(carry2, prepend=0)
    second = np.diff(np.diff(carry3, prepend=0), prepend=0)
    return (carry1 + first + second).astype(np.int8)
