import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches" / "tsense"), str(ROOT / "studies" / "tsense")]

BOLTZMANN_OVER_Q = 8.617333262e-5


def ideal_outputs(readout, reading, celsius, scale=1.0):
    """VBE and VBE8 of an 8:1 core at celsius, with ΔVBE scale times kT/q ln 8, that readout reads as reading."""
    dvbe = scale * BOLTZMANN_OVER_Q * math.log(8) * (celsius + 273.15)
    mu = (reading - readout.offset) / readout.gain
    vbe = readout.alpha * dvbe * (1 - mu) / mu
    return vbe, vbe - dvbe


def write_data(path, pairs):
    """A data file as ngspice's print writes it; a value may be given as text."""
    path.write_text("* data\n" + "".join(f"{name} = {value}\n" for name, value in pairs))
    return path


@pytest.fixture
def outputs():
    return ideal_outputs


@pytest.fixture
def write():
    return write_data
