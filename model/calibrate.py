import argparse
import json
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from provenance import source_commit
from readout import COEFFICIENTS, Readout, ReadoutError, read_temperature_points

FIT_C = (25, 45)


def fit(points):
    """Batch coefficients that minimise the squared reading error over the fit range."""
    inside = [(celsius, vbe, vbe8) for celsius, vbe, vbe8 in points if FIT_C[0] <= celsius <= FIT_C[1]]
    present = {round(celsius, 6) for celsius, _, _ in inside}
    if not set(range(FIT_C[0], FIT_C[1] + 1)) <= present:
        raise ReadoutError(f"the fit needs every degree from {FIT_C[0]} to {FIT_C[1]} °C")
    celsius, vbe, vbe8 = (numpy.array(column) for column in zip(*inside))
    dvbe = vbe - vbe8

    # start from the alpha that cancels the first-order drift of VBE
    alpha = -numpy.polyfit(celsius, vbe, 1)[0] / numpy.polyfit(celsius, dvbe, 1)[0]
    mu = alpha * dvbe / (vbe + alpha * dvbe)
    gain, offset = numpy.polyfit(mu, celsius, 1)

    def residual(parameters):
        return Readout(*parameters).celsius(vbe, dvbe) - celsius

    result = least_squares(residual, [alpha, gain, offset], x_scale=[10.0, 500.0, 100.0])
    if not result.success:
        raise ReadoutError(f"the fit did not converge: {result.message}")
    return Readout(*result.x), float(numpy.max(numpy.abs(result.fun)))


def main(arguments):
    parser = argparse.ArgumentParser(description="fits the readout's batch coefficients")
    parser.add_argument("folder", help="run folder of the temp bench at the typical corner")
    parser.add_argument("--run", required=True, help="the command that made the run")
    parser.add_argument("--output", default=str(COEFFICIENTS))
    options = parser.parse_args(arguments)

    try:
        readout, residual = fit(read_temperature_points(Path(options.folder) / "temp.dat"))
    except ReadoutError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1

    table = {
        "alpha": readout.alpha,
        "gain_c": readout.gain,
        "offset_c": readout.offset,
        "fit_range_c": list(FIT_C),
        "largest_fit_residual_c": residual,
        "generator": "model/calibrate.py",
        "run": options.run,
        "commit": source_commit(Path(options.output)),
    }
    Path(options.output).write_text(json.dumps(table, indent=2) + "\n")
    print(f"calibrate: alpha {readout.alpha:.5g}, gain {readout.gain:.5g} °C, offset {readout.offset:.5g} °C, "
          f"largest residual {residual:.3g} °C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
