"""Stage equations of the converter and a bit-exact twin of the engine's arithmetic.

Voltages are differential, in volts. Back-end values (B, X and the coefficients)
are in flash steps, one flash step being Vref/2 at the flash input.
"""

from dataclasses import dataclass, field

import numpy as np

VREF = 0.5
FLASH_STEP = VREF / 2
LSB = 2 * VREF / 256
STAGES = 6
RATIO = 1.4
THRESHOLD = 0.30 * VREF
FLASH_THRESHOLDS = (-VREF / 2, 0.0, VREF / 2)

# fixed-point formats of the engine
D_FRAC, D_WIDTH = 10, 20
G_FRAC, G_WIDTH = 16, 18
S_FRAC, S_WIDTH = 24, 24
# the correction multiplies X with 4 fractional bits by the top 14 bits of the scale
PRODUCT_X_FRAC, PRODUCT_S_WIDTH = 4, 14
B_FRAC, B_WIDTH = 16, 32
P_FRAC, P_WIDTH = 16, 27
X_WIDTH = 26
PAIRS = 64

# calibration triangle: one flash step peak to peak at the flash, period 64 conversions. A reading
# averaged over exactly one step is unbiased wherever it lies between 0.5 and 1.5 steps from zero
TRIANGLE_AT_FLASH = FLASH_STEP
TRIANGLE_PERIOD = 64
# 1 / beta of a stage, (Cs + Cf + Cp) / Cf, which carries the OTA offset to the residue
OFFSET_GAIN = 3.0
# a stage-6 sum at the centre of an outer flash bin means every reading of that setting was clipped
OUTER_BIN = 3 << (B_FRAC - 1)


class PipelineError(ValueError):
    pass


def settling_factor(ota_gain_db, beta=1 / 3):
    """Closed-loop factor 1 / (1 + 1/(A beta)) of a stage with finite OTA gain."""
    loop = 10 ** (ota_gain_db / 20) * beta
    return 1 / (1 + 1 / loop)


@dataclass
class Stage:
    factor: float = 1.0
    ratio: float = RATIO
    threshold_hi: float = THRESHOLD
    threshold_lo: float = -THRESHOLD
    offset: float = 0.0
    offset_gain: float = OFFSET_GAIN

    @property
    def gain(self):
        return (1 + self.ratio) * self.factor

    def decide(self, vin):
        hi = (vin > self.threshold_hi).astype(int)
        lo = (vin > self.threshold_lo).astype(int)
        return hi, lo

    def residue(self, vin, d, cal_sign=None, passing=False):
        # in calibration mode Cs samples +Vref/2 (cal_sign 0) or -Vref/2 instead of the input,
        # and in pass it samples VCM with d = 0
        if passing:
            sampled = vin
            d = 0
        elif cal_sign is None:
            sampled = (1 + self.ratio) * vin
        else:
            sampled = vin + self.ratio * (VREF / 2 if cal_sign == 0 else -VREF / 2)
        return self.factor * (sampled - self.ratio * d * VREF + self.offset_gain * self.offset)


@dataclass
class Pipeline:
    stages: list = field(default_factory=lambda: [Stage() for _ in range(STAGES)])
    flash_thresholds: tuple = FLASH_THRESHOLDS

    @classmethod
    def with_ota_gain(cls, ota_gain_db, beta=1 / 3):
        factor = settling_factor(ota_gain_db, beta)
        return cls([Stage(factor=factor) for _ in range(STAGES)])

    def exact_coefficients(self):
        """Dp, Dm and G in flash steps, as a perfect calibration would find them."""
        gains = np.array([stage.gain for stage in self.stages])
        steps = []
        for index, stage in enumerate(self.stages):
            back_gain = np.prod(gains[index + 1:])
            steps.append(stage.ratio * stage.factor * VREF / FLASH_STEP * back_gain)
        steps = np.array(steps)
        return steps.copy(), steps.copy(), gains

    def trace(self, vin, calibrate=None):
        """Decisions and residues of every stage, and the flash bits, for inputs vin.

        calibrate is (stage index from 1, cal_sign, forced d) or None. The stages
        in front of a calibrated stage pass. hi, lo and the residues are samples
        by stage, the flash thermometer bits samples by 3.
        """
        v = np.atleast_1d(np.asarray(vin, dtype=float)).copy()
        hi_bits = np.zeros((v.size, STAGES), dtype=int)
        lo_bits = np.zeros((v.size, STAGES), dtype=int)
        residues = np.zeros((v.size, STAGES))
        for index, stage in enumerate(self.stages):
            hi, lo = stage.decide(v)
            if calibrate is not None and calibrate[0] == index + 1:
                _, cal_sign, forced = calibrate
                v = stage.residue(v, forced, cal_sign)
            elif calibrate is not None and calibrate[0] > index + 1:
                v = stage.residue(v, 0, passing=True)
            else:
                v = stage.residue(v, hi + lo - 1)
            hi_bits[:, index] = hi
            lo_bits[:, index] = lo
            residues[:, index] = v
        flash = np.stack([(v > threshold).astype(int) for threshold in self.flash_thresholds], axis=1)
        return hi_bits, lo_bits, flash, residues

    def convert(self, vin, calibrate=None):
        """hi, lo, the flash bits and the flash input voltage; forced and passing stages report their comparators."""
        hi, lo, flash, residues = self.trace(vin, calibrate)
        return hi, lo, flash, residues[:, -1]


def decisions(hi, lo):
    return np.asarray(hi) + np.asarray(lo) - 1


def flash_value(flash):
    return np.sum(np.asarray(flash), axis=-1) - 2


def reconstruct(hi, lo, flash, dp, dm, first=1):
    """X (or B for first > 1) in flash steps, from stage `first` onward."""
    d = decisions(hi, lo)
    x = flash_value(flash) + 0.5
    for index in range(first - 1, STAGES):
        x = x + np.where(d[:, index] > 0, dp[index], 0.0) - np.where(d[:, index] < 0, dm[index], 0.0)
    return x


def output_code(x, gains):
    code = np.floor(128 + 64 * np.asarray(x) / np.prod(gains))
    return np.clip(code, 0, 255).astype(int)


def triangle(count, period, amplitude, first=0):
    phase = ((np.arange(first, first + count) + 0.5) / period) % 1.0
    return amplitude * (4 * np.abs(phase - 0.5) - 1)


def abba(pairs):
    """Setting of each conversion in ABBA order, 0 for A and 1 for B."""
    return np.tile([0, 1, 1, 0], (pairs + 1) // 2)[: 2 * pairs]


def calibration_dither(stage):
    """Peak-to-peak input triangle while a stage calibrates; the stages in front pass, so it gains 2.4^(6-k)."""
    return TRIANGLE_AT_FLASH / 2.4 ** (STAGES - stage)


def calibration_inputs(stage, vin=0.0, pairs=PAIRS, dither=None, period=TRIANGLE_PERIOD, first=0):
    """Input of each of the 2 * pairs conversions of one cal_sign, the first being conversion `first`."""
    if dither is None:
        dither = calibration_dither(stage)
    return vin + triangle(2 * pairs, period, dither / 2, first)


def calibration_sums(pipeline, stage, coefficients, vin=0.0, pairs=PAIRS, dither=None, period=TRIANGLE_PERIOD,
                     first=0):
    """Sums of the back-end readings of one stage's four settings, in engine format.

    Each pair of settings alternates in ABBA order over 2 * pairs conversions
    while the input carries a triangle of `dither` peak to peak (by default the
    engine's scaled triangle). The cal_sign 0 block starts at conversion `first`
    of the triangle and cal_sign 1 follows it. coefficients are the integer Dp
    and Dm registers that rebuild B from the stages behind.
    """
    dp_reg, dm_reg = coefficients
    order = abba(pairs)
    sums = {}
    for cal_sign, settings in ((0, (0, 1)), (1, (0, -1))):
        inputs = calibration_inputs(stage, vin, pairs, dither, period, first + 2 * pairs * cal_sign)
        for slot, forced in enumerate(settings):
            chosen = inputs[order == slot]
            hi, lo, flash, _ = pipeline.convert(chosen, calibrate=(stage, cal_sign, forced))
            readings = reconstruct_fixed(hi, lo, flash, dp_reg, dm_reg, first=stage + 1)
            sums[(cal_sign, forced)] = int(np.sum(readings))
    scale = 1 << (B_FRAC - D_FRAC - int(np.log2(pairs)))
    return [sums[key] * scale for key in ((0, 0), (0, 1), (1, -1), (1, 0))]


def calibration_residues(pipeline, stage, vin=0.0, pairs=PAIRS, dither=None, period=TRIANGLE_PERIOD):
    """Largest |residue| of every stage over one stage's calibration conversions."""
    largest = np.zeros(STAGES)
    for cal_sign, forced in ((0, 0), (0, 1), (1, -1), (1, 0)):
        inputs = calibration_inputs(stage, vin, pairs, dither, period)
        residues = pipeline.trace(inputs, calibrate=(stage, cal_sign, forced))[3]
        largest = np.maximum(largest, np.max(np.abs(residues), axis=0))
    return largest


def flash_input(pipeline, stage, cal_sign, forced, vin):
    return pipeline.convert([vin], calibrate=(stage, cal_sign, forced))[3][0]


def place_reading(pipeline, stage, cal_sign, forced, inside, vin=0.0):
    """Input offset that puts one calibration reading `inside` volts from a flash threshold.

    inside is positive to sit just above the nearest threshold and negative
    to sit just below it.
    """
    slope = pipeline.stages[stage - 1].factor
    for index, other in enumerate(pipeline.stages):
        if index < stage - 1:
            slope *= other.factor
        elif index > stage - 1:
            slope *= other.gain
    thresholds = np.array(pipeline.flash_thresholds)
    for _ in range(8):
        level = flash_input(pipeline, stage, cal_sign, forced, vin)
        nearest = thresholds[np.argmin(np.abs(thresholds - level))]
        error = nearest + inside - level
        if abs(error) < 1e-9:
            return vin
        vin += error / slope
    raise PipelineError(f"stage {stage}: reading did not settle beside a flash threshold")


# bit-exact twin of the engine

def to_fixed(value, frac, width, signed=False):
    integer = int(np.floor(value * (1 << frac) + 0.5))
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= integer <= high:
        raise PipelineError(f"{value} does not fit {width} bits with {frac} fractional")
    return integer


def saturate(value, width):
    return min(max(value, 0), (1 << width) - 1)


def round_shift(value, shift):
    return (value + (1 << (shift - 1))) >> shift


def design_registers():
    dp = [to_fixed(2.8 * 2.4 ** (STAGES - k), D_FRAC, D_WIDTH) for k in range(1, STAGES + 1)]
    gains = [to_fixed(2.4, G_FRAC, G_WIDTH)] * STAGES
    return {"dp": dp, "dm": list(dp), "g": gains, "s": scale_register(gains)}


def back_product(gains, stage):
    product = 1 << P_FRAC
    for gain in gains[stage:]:
        product = saturate(round_shift(product * gain, G_FRAC), P_WIDTH)
    return product


def divide(numerator, denominator, width):
    if denominator == 0:
        return (1 << width) - 1
    return saturate(numerator // denominator, width)


def scale_register(gains):
    product = round_shift(gains[0] * back_product(gains, 1), G_FRAC)
    return divide((1 << 47) + product, 2 * product, S_WIDTH)


def estimate(stage, gains, b_zero_pos, b_plus, b_minus, b_zero_neg):
    """Dp, Dm, G and the scale 64/prod(G_stage..G_6), as the estimator computes them."""
    if not 1 <= stage <= STAGES:
        raise PipelineError(f"stage {stage} out of range")
    shift = B_FRAC - D_FRAC
    dp = saturate(round_shift(b_zero_pos - b_plus, shift), D_WIDTH)
    dm = saturate(round_shift(b_minus - b_zero_neg, shift), D_WIDTH)

    # a clipped pair is left at the design step, because its difference falls short by the unknown
    # distance of the reading beyond the outer bin
    if stage == STAGES:
        design = design_registers()["dp"][STAGES - 1]
        if b_zero_pos == OUTER_BIN or b_plus == -OUTER_BIN:
            dp = design
        if b_minus == OUTER_BIN or b_zero_neg == -OUTER_BIN:
            dm = design

    product = back_product(gains, stage)
    numerator = 3 * (dp + dm) * (1 << (2 * G_FRAC - D_FRAC + 1)) + 7 * product
    gain = divide(numerator, 14 * product, G_WIDTH)
    total = round_shift(gain * product, G_FRAC)
    scale = divide((1 << 47) + total, 2 * total, S_WIDTH)
    return dp, dm, gain, scale


def reconstruct_fixed(hi, lo, flash, dp, dm, first=1):
    d = decisions(np.atleast_2d(hi), np.atleast_2d(lo))
    x = flash_value(np.atleast_2d(flash)) * (1 << D_FRAC) + (1 << (D_FRAC - 1))
    x = x.astype(np.int64)
    for index in range(first - 1, STAGES):
        x = x + np.where(d[:, index] > 0, dp[index], 0) - np.where(d[:, index] < 0, dm[index], 0)
    return x


def correct_fixed(hi, lo, flash, registers):
    """Output code of the engine for aligned decisions."""
    x = reconstruct_fixed(hi, lo, flash, registers["dp"], registers["dm"])
    x_short = x >> (D_FRAC - PRODUCT_X_FRAC)
    scale_short = registers["s"] >> (S_WIDTH - PRODUCT_S_WIDTH)
    y = (x_short * scale_short) >> (PRODUCT_X_FRAC + S_FRAC - (S_WIDTH - PRODUCT_S_WIDTH))
    return np.clip(128 + y, 0, 255).astype(int)


def calibrate_fixed(pipeline, vin=0.0, pairs=PAIRS, dither=None, period=TRIANGLE_PERIOD, offsets=None, first=None):
    """Foreground calibration from stage 6 back to 1 through the estimator twin.

    The stages in front of the one measured pass, and the input carries the
    scaled triangle unless `dither` fixes its peak to peak. first maps a stage
    to the conversion at which its measured block starts, for the triangle's phase.
    """
    registers = design_registers()
    for stage in range(STAGES, 0, -1):
        offset = vin if offsets is None else offsets[stage]
        start = 0 if first is None else first[stage]
        sums = calibration_sums(pipeline, stage, (registers["dp"], registers["dm"]), offset, pairs, dither, period,
                                start)
        dp, dm, gain, scale = estimate(stage, registers["g"], *sums)
        registers["dp"][stage - 1] = dp
        registers["dm"][stage - 1] = dm
        registers["g"][stage - 1] = gain
        if stage == 1:
            registers["s"] = scale
    return registers


def serial_words(registers):
    """Coefficient words in load order, each as (value, width)."""
    words = []
    for stage in range(STAGES):
        words += [(registers["dp"][stage], D_WIDTH), (registers["dm"][stage], D_WIDTH)]
    words += [(gain, G_WIDTH) for gain in registers["g"]]
    words.append((registers["s"], S_WIDTH))
    return words


def serial_bits(registers):
    bits = []
    for value, width in serial_words(registers):
        if not 0 <= value < (1 << width):
            raise PipelineError(f"{value} does not fit {width} bits")
        bits += [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]
    return bits


WORD_NAMES = [f"{name}{stage}" for stage in range(1, STAGES + 1) for name in ("dp", "dm")] + [
    f"g{stage}" for stage in range(1, STAGES + 1)] + ["s"]


def write_coefficients(path, registers):
    """Coefficient file of the co-simulation wrapper: one hex word a line, in load order."""
    lines = []
    for name, (value, width) in zip(WORD_NAMES, serial_words(registers)):
        if not 0 <= value < (1 << width):
            raise PipelineError(f"{name} = {value} does not fit {width} bits")
        lines.append(f"{value:06x} // {name}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
