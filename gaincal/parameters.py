"""Model parameters of a stage from its block-bench figures, and their seeded mismatch."""

from dataclasses import replace

import numpy as np

from gaincal.model import StageParameters

CS = 140e-15
CF = 100e-15
UNITS_CS = 7
UNITS_CF = 5
STAGES = 6
LADDER_TAP = 0.25
BOLTZMANN = 1.380649e-23

# the kit's combined device models give sky130_fd_pr__cap_mim_m3_1 an area mismatch of
# sw_mm_cmim / sqrt(W L), with sw_mm_cmim 0.47% um; the array unit is 3 um by 3 um
UNIT_SIGMA = 0.0047 / 3.0


class ParameterError(ValueError):
    pass


def stage_from_fit(gain, step_plus, step_minus, offset, hi, lo, ota_gain, cp, noise=0.0, calibration=None):
    """Parameters of the model stage that reproduce a measured residue fit.

    The fit is y = gain x - step_plus [d = +1] + step_minus [d = -1] + offset, in volts at the
    stage output. calibration holds the residues at zero input in calibration mode with cal_sign
    0 and 1; without it the tap is the ladder's own 0.25 V. With cf, the OTA's gain and cp
    given, cs, the DAC references, the calibration tap and the OTA offset follow from
    vout (cf + (cs + cf + cp) / A) = cf vin + cs vs - cs vdac + (cs + cf + cp) offset.
    """
    cal_plus, cal_minus = (0.0, -1.0) if calibration is None else calibration
    values = np.array([gain, step_plus, step_minus, offset, cal_plus, cal_minus, hi, lo, ota_gain, cp, noise],
                      dtype=float)
    if not np.all(np.isfinite(values)):
        raise ParameterError("non-finite stage figure")
    if cp < 0 or noise < 0 or ota_gain <= gain:
        raise ParameterError("negative parasitic or noise, or an OTA gain below the stage gain")
    if not 1 < gain < 4 or step_plus <= 0 or step_minus <= 0 or cal_plus <= cal_minus or not lo < hi:
        raise ParameterError("gain, steps, calibration residues or thresholds out of order")
    cs = (CF * (gain - 1) + gain * (CF + cp) / ota_gain) / (1 - gain / ota_gain)
    total = cs + CF + cp
    divisor = CF + total / ota_gain
    caltap = LADDER_TAP if calibration is None else (cal_plus - cal_minus) / 2 * divisor / cs
    # the residues are read where the stage has settled, so any settling error is in the fit
    return StageParameters(cs=cs, cf=CF, cp=cp, ota_gain=ota_gain,
                           vrefp=step_plus * divisor / cs, vrefn=step_minus * divisor / cs,
                           caltap=caltap, offset=offset * divisor / total, hi=hi, lo=lo, tau=0.0, noise=noise)


def input_noise(output_noise, gain, temperature, cp):
    """Input-referred rms noise of a stage sample: the sampled kT/C and the amplify-phase noise.

    The top plates open first, so each side freezes the charge noise of cs, cf and the summing
    node's cp together, and referred to the input the differential variance is
    2 k T (cs + cf + cp) / (cs + cf)^2.
    """
    if output_noise < 0 or gain <= 0 or cp < 0:
        raise ParameterError("noise and cp must be positive and gain above zero")
    sampled = 2 * BOLTZMANN * (temperature + 273.15) * (CS + CF + cp) / (CS + CF) ** 2
    return float(np.sqrt(sampled + (output_noise / gain) ** 2))


def mismatched(stage, seed, offset_sigma, comparator_sigma, measured_first=False, stages=STAGES):
    """Six stages drawn about one measured stage, fixed by seed.

    Every capacitor unit of both sides gets its own draw, and each stage's differential cs and cf
    are the means of the sides. Each stage adds an OTA offset of offset_sigma, and stages 2 to 6
    a comparator offset of comparator_sigma. With measured_first, the measured stage already
    carries a mismatch sample of its own: stage 1 keeps it as it is, and stages 2 to 6 draw their
    offsets about zero, because the sample's measured offset holds that sample's draw.
    """
    rng = np.random.default_rng(seed)
    drawn = []
    for index in range(stages):
        units = 1 + UNIT_SIGMA * rng.standard_normal((2, UNITS_CS + UNITS_CF))
        offset = offset_sigma * rng.standard_normal()
        thresholds = comparator_sigma * rng.standard_normal(2)
        if index == 0 and measured_first:
            drawn.append(stage)
            continue
        base = 0.0 if measured_first else stage.offset
        if index == 0:
            thresholds[:] = 0.0
        drawn.append(replace(stage, cs=stage.cs * units[:, :UNITS_CS].mean(), cf=stage.cf * units[:, UNITS_CS:].mean(),
                             offset=base + offset, hi=stage.hi + thresholds[0], lo=stage.lo + thresholds[1]))
    return drawn
