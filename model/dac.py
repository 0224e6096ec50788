import numpy as np

CODES = np.arange(64)
BITS = 6


def lsb(transfer):
    """Average step of a code sweep from code 0 to code 63."""
    transfer = np.asarray(transfer, dtype=float)
    if transfer.shape != (64,):
        raise ValueError(f"a DAC transfer holds 64 codes, not {transfer.shape}")
    return (transfer[-1] - transfer[0]) / 63


def dnl(transfer):
    """Each step against the average step, in LSB."""
    transfer = np.asarray(transfer, dtype=float)
    return np.diff(transfer) / lsb(transfer) - 1


def bits_of(transfer):
    """Bit currents and the sink of a sweep, taking each bit as the step from code 0 to its weight."""
    transfer = np.asarray(transfer, dtype=float)
    lsb(transfer)
    bits = np.array([transfer[2 ** bit] - transfer[0] for bit in range(BITS)])
    return bits, -transfer[0]


def current(codes, bits, sink):
    """DAC current into in for each code; bits and sink may carry a leading burst axis."""
    codes = np.asarray(codes)
    selected = (codes[..., None] >> np.arange(BITS)) & 1
    return np.sum(selected * bits, axis=-1) - sink


def unit_sigma(bit_draws):
    """Spread of one unit, taking a bit of weight 2^k as 2^k independent units.

    bit_draws holds one row a draw and one column a bit, in amperes. The pooled estimate has
    six times the degrees of freedom of one bit.
    """
    bit_draws = np.asarray(bit_draws, dtype=float)
    if bit_draws.ndim != 2 or bit_draws.shape[1] != BITS or bit_draws.shape[0] < 3:
        raise ValueError("unit_sigma needs three draws or more of all six bits")
    variance = np.var(bit_draws, axis=0, ddof=1)
    return float(np.sqrt(np.mean(variance / 2.0 ** np.arange(BITS))))
