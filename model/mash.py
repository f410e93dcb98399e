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
# The stages are pipelined as in rtl/mash111.sv: each stage adds the residue
# the stage before held ahead of this edge, and the carries are delayed to
# match. acc2 counts half LSBs and acc3 quarter LSBs, and an odd code adds one
# of each on every edge, which makes every accumulator return to zero after
# 2^16 edges.
class Mash111:

    def __init__(self):
        self.clear()

    def clear(self):
        self.acc1 = 0
        self.acc2 = 0
        self.acc3 = 0
        self.carry1 = [0, 0]
        self.carry2 = [0, 0]
        self.carry3 = [0, 0]
        self.y = 0

    def step(self, frac):
        frac = check_frac(frac)
        odd = frac & 1

        sum1 = self.acc1 + frac
        sum2 = self.acc2 + 2 * self.acc1 + odd
        sum3 = self.acc3 + 2 * self.acc2 + odd
        carry1 = sum1 >> WIDTH
        carry2 = sum2 >> (WIDTH + 1)
        carry3 = sum3 >> (WIDTH + 2)
        self.acc1 = sum1 & MASK
        self.acc2 = sum2 & ((MODULUS << 1) - 1)
        self.acc3 = sum3 & ((MODULUS << 2) - 1)

        self.y = (self.carry1[1]
                  + (self.carry2[0] - self.carry2[1])
                  + (carry3 - 2 * self.carry3[0] + self.carry3[1]))
        self.carry1 = [carry1, self.carry1[0]]
        self.carry2 = [carry2, self.carry2[0]]
        self.carry3 = [carry3, self.carry3[0]]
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
def _delayed(values, edges):
    return np.concatenate((np.zeros(edges, dtype=np.int64), values[:len(values) - edges]))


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

    odd = codes & 1
    total1 = np.cumsum(codes)
    acc1 = _delayed(total1 & MASK, 1)
    total2 = np.cumsum(2 * acc1 + odd)
    acc2 = _delayed(total2 & ((MODULUS << 1) - 1), 1)
    total3 = np.cumsum(2 * acc2 + odd)

    carry1 = np.diff(total1 >> WIDTH, prepend=0)
    carry2 = np.diff(total2 >> (WIDTH + 1), prepend=0)
    carry3 = np.diff(total3 >> (WIDTH + 2), prepend=0)

    first = _delayed(np.diff(carry2, prepend=0), 1)
    second = np.diff(np.diff(carry3, prepend=0), prepend=0)
    return (_delayed(carry1, 2) + first + second).astype(np.int8)
