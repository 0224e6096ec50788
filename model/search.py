import numpy as np

from . import dac

START = 32


def search(offset, threshold, noise=None):
    """The SAR of rx_ctrl over many bursts at once.

    offset(codes, step) gives the differential output of each burst during the search at its
    trial code. The search starts from code 32 and keeps a bit unless dec is high, that is unless
    the output plus its noise is above the comparator threshold.
    """
    threshold = np.asarray(threshold, dtype=float)
    bursts = threshold.shape[0]
    noise = np.zeros((bursts, dac.BITS)) if noise is None else np.asarray(noise, dtype=float)
    codes = np.full(bursts, START, dtype=int)
    for step, bit in enumerate(range(dac.BITS - 1, -1, -1)):
        decision = offset(codes, step) + noise[:, step] > threshold
        codes = np.where(decision, codes & ~(1 << bit), codes)
        if bit > 0:
            codes = codes | (1 << (bit - 1))
    return codes
