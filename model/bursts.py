import numpy as np

from . import dac, offset, search

BURSTS = 5000
SEED = 20261222


def draw(model: offset.OffsetModel, count: int, rng) -> dict:
    """One part a burst: its mismatch and the noise at each of its decisions."""
    tia = rng.normal(model.tia_mean, model.tia_sigma, count)
    post = rng.normal(model.post_mean, model.post_sigma, count)
    weights = np.sqrt(2.0 ** np.arange(dac.BITS))
    unit_errors = rng.normal(0.0, 1.0, (count, dac.BITS)) * model.unit_sigma * weights
    return {
        "raw": model.post_gain * tia + post,
        "bits": model.bits + unit_errors,
        "sink": rng.normal(model.sink, model.sink_sigma, count),
        "half": rng.normal(model.half, model.half_sigma, count),
        "threshold": rng.normal(model.comparator_mean, model.comparator_sigma, count),
        "noise": rng.normal(0.0, model.noise_sigma, (count, dac.BITS)),
    }


def run(model: offset.OffsetModel, count: int = BURSTS, seed: int = SEED) -> tuple:
    """Residual output offsets in volts and final codes of the bursts."""
    rng = np.random.default_rng(seed)
    parts = draw(model, count, rng)
    codes = search.search(offset.during_search(model, parts), parts["threshold"], parts["noise"])
    return offset.residual(model, parts, codes), codes


def summary(residuals, limit: float = 6e-3) -> dict:
    residuals = np.asarray(residuals, dtype=float)
    mean = float(np.mean(residuals))
    sigma = float(np.std(residuals, ddof=1))
    return {"mean": mean, "sigma": sigma, "within": float(np.mean(np.abs(residuals) <= limit)),
            "three_sigma": abs(mean) + 3 * sigma}
