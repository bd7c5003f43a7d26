"""Parameter files, exact registers and runs of the real-number model in Icarus."""

import math
import re
import subprocess
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

from gaincal import pipeline

ROOT = Path(__file__).resolve().parent.parent
IMAGE = ROOT / "build/rtl/model_tb.vvp"

STAGES = pipeline.STAGES
PERIOD = 142.857e-9
# from the stage's amplify edge to the next stage's sampling edge, as model_stage assumes
AMPLIFY_TIME = PERIOD / 2 - 2e-9 - 1e-9
SINE_COUNT = 4096
# prime, so every code of a 4096-point record lands on its own phase
SINE_CYCLES = 383
RAMP_COUNT = 16384


class ModelError(RuntimeError):
    pass


@dataclass
class StageParameters:
    cs: float = 140e-15
    cf: float = 100e-15
    cp: float = 60e-15
    ota_gain: float = 10 ** (54 / 20)
    vrefp: float = 0.5
    vrefn: float = 0.5
    caltap: float = 0.25
    offset: float = 0.0
    hi: float = 0.15
    lo: float = -0.15
    tau: float = 0.0
    noise: float = 0.0

    def settling(self):
        return 1 - math.exp(-AMPLIFY_TIME / self.tau) if self.tau > 0 else 1.0

    def denominator(self):
        return self.cf + (self.cs + self.cf + self.cp) / self.ota_gain

    def gain(self):
        return (self.cs + self.cf) / self.denominator() * self.settling()

    def steps(self):
        """Residue steps of d = +1 and d = -1, in volts at the stage output."""
        scale = self.cs / self.denominator() * self.settling()
        return scale * self.vrefp, scale * self.vrefn


@dataclass
class ModelParameters:
    stages: list = field(default_factory=lambda: [StageParameters() for _ in range(STAGES)])
    vref: float = 0.5
    flash_hi: float = 0.25
    flash_mid: float = 0.0
    flash_lo: float = -0.25
    seed: int = 1


GLOBAL_KEYS = ("vref", "flash_hi", "flash_mid", "flash_lo", "seed")
STAGE_KEYS = tuple(item.name for item in fields(StageParameters))


def nominal():
    return ModelParameters()


def with_offsets(parameters, offsets):
    """A copy with each stage's OTA input offset replaced, offsets in volts from stage 1."""
    if len(offsets) != STAGES:
        raise ModelError(f"{len(offsets)} offsets for {STAGES} stages")
    stages = [replace(stage, offset=float(value)) for stage, value in zip(parameters.stages, offsets)]
    return replace(parameters, stages=stages)


def write_parameters(path, parameters):
    if len(parameters.stages) != STAGES:
        raise ModelError(f"{len(parameters.stages)} stages, not {STAGES}")
    # repr gives the shortest text that reads back as the same double
    lines = [f"{key} {getattr(parameters, key)!r}" for key in GLOBAL_KEYS]
    for k, stage in enumerate(parameters.stages, 1):
        lines += [f"stage{k}_{key} {float(getattr(stage, key))!r}" for key in STAGE_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters from a file, with the model's own rules: every key once, one number each."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ModelError(f"{path} line {number} is not a key and one value")
        key, text = words
        if key in values:
            raise ModelError(f"{path} line {number} repeats {key}")
        try:
            values[key] = float(text)
        except ValueError:
            raise ModelError(f"{path} line {number}: {text} is not a number") from None
        if not math.isfinite(values[key]):
            raise ModelError(f"{path} line {number}: {text} is not finite")

    expected = list(GLOBAL_KEYS) + [f"stage{k}_{key}" for k in range(1, STAGES + 1) for key in STAGE_KEYS]
    unknown = sorted(set(values) - set(expected))
    missing = [key for key in expected if key not in values]
    if unknown:
        raise ModelError(f"{path} has unknown keys {', '.join(unknown)}")
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    if values["seed"] != int(values["seed"]):
        raise ModelError(f"{path}: seed {values['seed']} is not an integer")

    stages = [StageParameters(**{key: values[f"stage{k}_{key}"] for key in STAGE_KEYS})
              for k in range(1, STAGES + 1)]
    return ModelParameters(stages=stages, vref=values["vref"], flash_hi=values["flash_hi"],
                           flash_mid=values["flash_mid"], flash_lo=values["flash_lo"], seed=int(values["seed"]))


def exact_registers(parameters):
    """Registers that a perfect calibration would find, in the engine's formats.

    Offsets shift every reading alike and do not enter. The flash step is vref/2.
    """
    gains = [stage.gain() for stage in parameters.stages]
    flash_step = parameters.vref / 2
    registers = {"dp": [], "dm": [], "g": []}
    for index, stage in enumerate(parameters.stages):
        back_gain = float(np.prod(gains[index + 1:]))
        plus, minus = stage.steps()
        registers["dp"].append(pipeline.to_fixed(plus * back_gain / flash_step, pipeline.D_FRAC, pipeline.D_WIDTH))
        registers["dm"].append(pipeline.to_fixed(minus * back_gain / flash_step, pipeline.D_FRAC, pipeline.D_WIDTH))
        registers["g"].append(pipeline.to_fixed(gains[index], pipeline.G_FRAC, pipeline.G_WIDTH))
    registers["s"] = pipeline.scale_register(registers["g"])
    return registers


def coherent_frequency(count=SINE_COUNT, cycles=SINE_CYCLES):
    return cycles / (count * PERIOD)


def read_codes(path, count):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no {path.name}")
    lines = path.read_text().split()
    if len(lines) != count:
        raise ModelError(f"{path.name} holds {len(lines)} codes, not {count}")
    if not all(re.fullmatch(r"\d+", line) for line in lines):
        raise ModelError(f"{path.name} holds a line that is not a code")
    codes = np.array([int(line) for line in lines])
    if np.any(codes > 255):
        raise ModelError(f"{path.name} holds a code over 255")
    return codes


def run(folder, parameters, *, image=IMAGE, coefficients=None, uncal=False, calibrate=False, sine=False,
        ramp=False, sine_count=SINE_COUNT, sine_hz=None, sine_dbfs=-1.0, sine_skip=0, ramp_count=RAMP_COUNT):
    """Run model_tb with vvp in folder and return its records by name (uncal, sine, ramp).

    parameters is a ModelParameters or the path of a parameter file. coefficients
    is a register dictionary as in gaincal.pipeline, loaded through coef_load.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = Path(image).resolve()
    if not image.is_file():
        raise ModelError(f"{image} is missing; run make rtl")

    if isinstance(parameters, ModelParameters):
        path = folder / "params.txt"
        write_parameters(path, parameters)
    else:
        path = Path(parameters).resolve()
    arguments = [f"+params:{path}"]
    if coefficients is not None:
        pipeline.write_coefficients(folder / "coefficients.hex", coefficients)
        arguments.append(f"+coefficients:{folder / 'coefficients.hex'}")

    records = {}
    if uncal:
        records["uncal"] = sine_count
    if sine:
        records["sine"] = sine_count
    if ramp:
        records["ramp"] = ramp_count
    if not records:
        raise ModelError("nothing to record")
    for name in records:
        (folder / f"{name}.txt").unlink(missing_ok=True)
        arguments.append(f"+{name}_out:{folder / (name + '.txt')}")
    if uncal or sine:
        frequency = coherent_frequency(sine_count) if sine_hz is None else sine_hz
        arguments += [f"+sine_count:{sine_count}", f"+sine_hz:{frequency:.15g}", f"+sine_dbfs:{sine_dbfs:.15g}",
                      f"+sine_skip:{sine_skip}"]
    if ramp:
        arguments.append(f"+ramp_count:{ramp_count}")
    if calibrate:
        arguments.append("+calibrate")

    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "model.log").write_text(output)
    if done.returncode != 0 or re.search(r"\b(fatal|error|warning)\b", output, re.I):
        raise ModelError(f"model run failed ({done.returncode}): {output.strip()[-400:]}")
    return {name: read_codes(folder / f"{name}.txt", count) for name, count in records.items()}
