import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

ESTIMATOR = ["rtl/gaincal_estimator.sv", "rtl/gaincal_divider.sv"]
ENGINE = ["rtl/gaincal_engine.sv", "rtl/gaincal_coefficients.sv", "rtl/gaincal_correction.sv", *ESTIMATOR]


class Icarus:
    def __init__(self, folder):
        self.folder = folder

    def build(self, name, sources):
        if shutil.which("iverilog") is None:
            raise RuntimeError("iverilog is not on PATH")
        image = self.folder / f"{name}.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in sources]],
                       check=True, capture_output=True, text=True)
        return image

    def run(self, image, *plusargs):
        return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=120)


@pytest.fixture
def icarus(tmp_path):
    return Icarus(tmp_path)
