from dataclasses import dataclass

import numpy as np
from scipy import stats

from . import dac

# A spread fitted to a few draws is taken at its upper 90% confidence bound, since twelve draws
# can give a sample sigma 30% below the true one and 24 draws one 20% below.
CONFIDENCE = 0.9


def sigma_bound(sigma, degrees):
    """Upper one-sided confidence bound of a sigma estimated with the given degrees of freedom."""
    if degrees < 2:
        raise ValueError("a sigma bound needs two degrees of freedom or more")
    return sigma * np.sqrt(degrees / stats.chi2.ppf(1 - CONFIDENCE, degrees))


@dataclass
class OffsetModel:
    """Offset sources of the receiver, in volts at outp - outn unless named otherwise."""
    transimpedance: float        # ohm, outp - outn for a current into in
    post_gain: float             # outp - outn for a volt of out - ref
    tia_mean: float              # V, out - ref
    tia_sigma: float
    post_mean: float             # V, post-amplifier's own offset
    post_sigma: float
    bits: np.ndarray             # A, nominal bit currents
    unit_sigma: float            # A
    sink: float                  # A, nominal
    sink_sigma: float
    half: float                  # A, half-unit sink during the search
    half_sigma: float
    comparator_mean: float       # V, threshold of dec
    comparator_sigma: float
    reference_error: np.ndarray  # V, ref - dout at each strobe
    noise_sigma: float           # V rms at each decision

    @property
    def step(self):
        return self.transimpedance * float(np.mean(self.bits / 2.0 ** np.arange(dac.BITS)))


def sample(values, name):
    """Mean of the draws and the upper bound of their sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} needs three finite draws or more")
    return float(np.mean(values)), float(sigma_bound(np.std(values, ddof=1), len(values) - 1))


def post_offsets(tia, raw, post_gain):
    """The post-amplifier's own offset in each draw: the raw output less the TIA part."""
    return np.asarray(raw, dtype=float) - post_gain * np.asarray(tia, dtype=float)


def residual(model: OffsetModel, bursts: dict, codes):
    """Output offset after the search, with cal low and the reference settled."""
    current = dac.current(codes, bursts["bits"], bursts["sink"])
    return bursts["raw"] + model.transimpedance * current


def during_search(model: OffsetModel, bursts: dict):
    """Output offset of each burst at a trial code, with the half unit on and ref still settling."""
    def offset(codes, step):
        current = dac.current(codes, bursts["bits"], bursts["sink"]) - bursts["half"]
        return (bursts["raw"] + model.transimpedance * current
                - model.post_gain * model.reference_error[step])
    return offset
