import json
import math
import re
from pathlib import Path

COEFFICIENTS = Path(__file__).resolve().parent / "coefficients.json"
TRIM_C = 37.0

# A value line as ngspice's print writes it; a plot name such as const. or
# op1. may stand before the vector's name.
_LINE = re.compile(r"^(?:(?:const|[a-z]+\d+)\.)?(\S+) = (\S+)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ReadoutError(Exception):
    pass


def printed_values(text, names):
    """Each named value of an ngspice log's "name = value" lines, exactly once and as a number"""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.strip().partition(" = ")
        if not separator or name not in names:
            continue
        if name in values or not _NUMBER.match(value.strip()):
            raise ReadoutError(f"ngspice printed '{line.strip()}' twice or not as a number")
        values[name] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise ReadoutError(f"ngspice printed no {', '.join(missing)}")
    return values


def read_values(path):
    """The (name, value) pairs of a bench's data file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such data file")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ReadoutError(f"{path}:{number}: unparsed line '{line}'")
        name, text = match.groups()
        if text.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise ReadoutError(f"{path}:{number}: {name} is {text}")
        if not _NUMBER.match(text):
            raise ReadoutError(f"{path}:{number}: '{text}' is not a number")
        pairs.append((name, float(text)))
    return pairs


def read_record(path, fields, head=()):
    """The head record and exactly one record of the fields."""
    first, records = read_records(path, fields, head)
    if len(records) != 1:
        raise ReadoutError(f"{path}: {len(records)} records of {' '.join(fields)}, expected one")
    return {**first, **records[0]}


def read_records(path, fields, head=()):
    """The file's head record, then its records, each holding the fields in that order."""
    pairs = read_values(path)
    if [name for name, _ in pairs[:len(head)]] != list(head):
        raise ReadoutError(f"{path}: does not start with {' '.join(head)}")
    first = dict(pairs[:len(head)])
    records = []
    for start in range(len(head), len(pairs), len(fields)):
        group = pairs[start:start + len(fields)]
        names = [name for name, _ in group]
        if names != list(fields):
            raise ReadoutError(f"{path}: record {len(records) + 1} holds {' '.join(names)}, "
                               f"expected {' '.join(fields)}")
        records.append(dict(group))
    if not records:
        raise ReadoutError(f"{path}: no records of {' '.join(fields)}")
    return first, records


def read_temperature_points(path):
    """The temp bench's points as (°C, VBE, VBE8), by temperature, each from a live core."""
    _, records = read_records(path, ("temperature", "v(vbe)", "v(vbe8)"))
    points = sorted((record["temperature"], record["v(vbe)"], record["v(vbe8)"]) for record in records)
    for celsius, vbe, vbe8 in points:
        check_outputs(vbe, vbe8, f"{Path(path).name} at {celsius:g} °C")
    return points


def check_outputs(vbe, vbe8, where):
    """Refuses outputs that no live core gives, such as a false solution or a dead core."""
    if not 0.3 < vbe < 0.9 or not 0.0 < vbe - vbe8 < 0.1:
        raise ReadoutError(f"{where}: VBE {vbe:.6g} V and VBE8 {vbe8:.6g} V are not a live core's outputs")


class Readout:
    """T = gain * mu + offset, with mu = alpha * dvbe / (vbe + alpha * dvbe)."""

    def __init__(self, alpha, gain, offset):
        self.alpha, self.gain, self.offset = alpha, gain, offset

    @classmethod
    def load(cls, path=COEFFICIENTS):
        path = Path(path)
        if not path.is_file():
            raise ReadoutError(f"{path}: no coefficients; run model/calibrate.py")
        try:
            table = json.loads(path.read_text())
            values = [table[key] for key in ("alpha", "gain_c", "offset_c")]
        except (ValueError, KeyError, TypeError) as error:
            raise ReadoutError(f"{path}: unreadable coefficients ({error})") from None
        if not all(type(value) in (int, float) for value in values):
            raise ReadoutError(f"{path}: unreadable coefficients (not numbers: {values})")
        if not all(math.isfinite(value) for value in values) or values[0] <= 0 or values[1] <= 0:
            raise ReadoutError(f"{path}: coefficients out of range: {values}")
        return cls(*values)

    def mu(self, vbe, dvbe):
        return self.alpha * dvbe / (vbe + self.alpha * dvbe)

    def celsius(self, vbe, dvbe):
        return self.gain * self.mu(vbe, dvbe) + self.offset

    def sensitivities(self, vbe, dvbe):
        """dT/dVBE and dT/dΔVBE in °C/V, at fixed ΔVBE and fixed VBE respectively."""
        square = (vbe + self.alpha * dvbe) ** 2
        return (-self.gain * self.alpha * dvbe / square, self.gain * self.alpha * vbe / square)


def trimmed_errors(readout, points):
    """Reading errors after the one-point trim at 37 °C, for points of (°C, VBE, VBE8)."""
    reference = [point for point in points if abs(point[0] - TRIM_C) < 1e-9]
    if len(reference) != 1:
        raise ReadoutError(f"the trim point at {TRIM_C:g} °C is missing or repeated")
    _, vbe, vbe8 = reference[0]
    trim = readout.celsius(vbe, vbe - vbe8) - TRIM_C
    return [(celsius, readout.celsius(vbe, vbe - vbe8) - trim - celsius) for celsius, vbe, vbe8 in points]


def signed_worst(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    if not values:
        raise ReadoutError("no values to take the worst of")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst
