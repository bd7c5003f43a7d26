"""Three-parameter sine fit at a known frequency."""

from dataclasses import dataclass

import numpy as np


class FitError(ValueError):
    pass


@dataclass
class SineFit:
    amplitude: float
    phase: float
    offset: float
    residual: np.ndarray

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.residual ** 2)))


def fit(time, samples, frequency):
    """Least-squares fit of offset + amplitude * sin(2 pi f t + phase)."""
    time = np.asarray(time, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if time.ndim != 1 or samples.shape != time.shape:
        raise FitError("time and samples must be equal-length vectors")
    if time.size < 4:
        raise FitError(f"{time.size} samples are too few for a three-parameter fit")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(samples))):
        raise FitError("non-finite sample")
    if not np.isfinite(frequency) or frequency <= 0:
        raise FitError(f"frequency {frequency} is not positive")

    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    if np.linalg.matrix_rank(basis) < 3:
        raise FitError("sample times do not resolve the sine")
    (a, b, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ np.array([a, b, offset])
    return SineFit(float(np.hypot(a, b)), float(np.arctan2(b, a)), float(offset), residual)


def rms_error_lsb(codes, frequency, rate):
    """rms difference in LSB between output codes, one a conversion, and their sine fit."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise FitError("codes must be a vector")
    if not np.all((codes >= 0) & (codes <= 255) & (codes == np.round(codes))):
        raise FitError("codes must be integers from 0 to 255")
    if not np.isfinite(rate) or rate <= 0:
        raise FitError(f"conversion rate {rate} is not positive")
    return fit(np.arange(codes.size) / rate, codes, frequency).rms
