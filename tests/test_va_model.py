import math
import re
import subprocess
from pathlib import Path

import numpy
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "views" / "tsense.va"
INCLUDE = ROOT / "views" / "tsense_fit.vams"

# OpenVAF's constants.vams
BOLTZMANN = 1.3806503e-23
CHARGE = 1.602176462e-19


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    for path in (SOURCE, INCLUDE):
        (folder / path.name).write_text(path.read_text())
    done = subprocess.run(["openvaf", "tsense.va", "-o", "tsense.osdi"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / "tsense.osdi"


@pytest.fixture(scope="module")
def parameters():
    values = dict(re.findall(r"^parameter real (\w+) = (\S+);", INCLUDE.read_text(), re.M))
    assert len(values) > 30
    return {name: float(value) for name, value in values.items()}


def simulate(folder, osdi, body, control, celsius=37):
    deck = folder / "run.sp"
    deck.write_text(f"* model check\n.option reltol=1e-7 abstol=1e-16 vntol=1e-12\n.temp {celsius}\n{body}\n"
                    f".model tsense_model tsense\n.control\npre_osdi {osdi}\nset numdgt=12\n{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr
    return {name: float(value) for name, value in re.findall(r"^([\w().]+)\s+=\s+(\S+)\s*$", done.stdout, re.M)}


# HAND CALCULATION

def by_hand(p, celsius, volts):
    """VBE, VBE8 and the supply current of the model's equations, written out afresh."""
    kelvin = celsius + 273.15
    x = kelvin / p["reference_temperature"]
    vt = BOLTZMANN * kelvin / CHARGE
    u = min(max(volts, p["supply_low"]), p["supply_high"]) - p["reference_supply"]
    vbe = (p["vbe_gap"] * (1 - x) + p["vbe_reference"] * x - p["vbe_curvature"] * vt * math.log(x)
           + p["vbe_supply"] * u + p["vbe_supply_temperature"] * (x - 1) * u + p["vbe_supply_square"] * u * u)
    dvbe = (p["dvbe_reference"] * x + p["dvbe_curvature"] * x * math.log(x)
            + p["dvbe_supply"] * u + p["dvbe_supply_temperature"] * (x - 1) * u + p["dvbe_supply_square"] * u * u)
    core = p["idd_reference"] * (1 + p["idd_temperature"] * (x - 1) + p["idd_temperature_square"] * (x - 1) ** 2)
    leakage = p["leakage_reference"] * math.exp(p["leakage_temperature"] * (x - 1) + u / (p["leakage_ideality"] * vt))
    return vbe, vbe - dvbe, core * (1 + p["idd_supply"] * u) + leakage


@pytest.mark.parametrize("celsius, volts", [(37, 1.8), (45, 1.95), (10, 1.6), (55, 2.2)])
def test_outputs_and_current_against_hand_calculation(tmp_path, osdi, parameters, celsius, volts):
    values = simulate(tmp_path, osdi, f"Vdd vdd 0 {volts}\nNdut vdd 0 vdd vbe vbe8 tsense_model",
                      "op\nprint v(vbe) v(vbe8) i(Vdd)", celsius)
    vbe, vbe8, idd = by_hand(parameters, celsius, volts)
    assert values["v(vbe)"] == pytest.approx(vbe, abs=1e-9)
    assert values["v(vbe8)"] == pytest.approx(vbe8, abs=1e-9)
    assert -values["i(vdd)"] == pytest.approx(idd, rel=1e-6)


def test_hand_calculation_is_near_the_extraction(parameters):
    # the extracted netlist's operating point at tt, 37 °C and 1.8 V (op bench, signoff sim)
    vbe, vbe8, idd = by_hand(parameters, 37, 1.8)
    assert vbe == pytest.approx(0.59502, abs=1e-4) and vbe8 == pytest.approx(0.53859, abs=1e-4)
    assert idd == pytest.approx(228.0e-9, rel=0.01)


def test_enable_low_discharges_and_stops_the_current(tmp_path, osdi, parameters):
    values = simulate(tmp_path, osdi, "Vdd vdd 0 1.8\nNdut vdd 0 0 vbe vbe8 tsense_model",
                      "op\nprint v(vbe) v(vbe8) i(Vdd)")
    assert abs(values["v(vbe)"]) < 1e-12 and abs(values["v(vbe8)"]) < 1e-12
    assert -values["i(vdd)"] == pytest.approx(parameters["idd_off"], rel=1e-6)


def recovery_by_hand(p, errors, celsius):
    """The recovery term's current out of VBE and VBE8, written out afresh."""
    kelvin = celsius + 273.15
    voltage = p["recovery_scale"] * BOLTZMANN * kelvin / CHARGE
    growth = (kelvin / p["reference_temperature"]) ** p["recovery_temperature"]
    currents = []
    for error, current in zip(errors, (p["recovery_current_vbe"], p["recovery_current_vbe8"])):
        beyond = 0.0 if abs(error) <= p["recovery_knee"] else error - math.copysign(p["recovery_knee"], error)
        limit = p["recovery_below"] if beyond < 0 else p["recovery_above"]
        excess = beyond / (1 + (beyond / limit) ** 4) ** 0.25 / voltage
        currents.append(current * growth * (math.exp(excess) - 1 - excess))
    return numpy.array(currents)


# OUTPUT NETWORK

@pytest.mark.parametrize("into", ["vbe", "vbe8"])
def test_output_resistance_against_the_conductance_matrix(tmp_path, osdi, parameters, into):
    runs = [simulate(tmp_path, osdi, f"Vdd vdd 0 1.8\nNdut vdd 0 vdd vbe vbe8 tsense_model\nIinto 0 {into} {load}",
                     "op\nprint v(vbe) v(vbe8)") for load in (0, 1e-9)]
    conductance = numpy.array([[parameters["g11"], parameters["g12"]], [parameters["g21"], parameters["g22"]]])
    current = numpy.array([1e-9, 0.0] if into == "vbe" else [0.0, 1e-9])
    expected = numpy.linalg.solve(conductance, current)
    moved = [runs[1]["v(vbe)"] - runs[0]["v(vbe)"], runs[1]["v(vbe8)"] - runs[0]["v(vbe8)"]]
    assert moved == pytest.approx(expected.tolist(), rel=1e-5, abs=1e-10)


@pytest.mark.parametrize("celsius, errors", [(25, (-0.05, 0.02)), (45, (0.0008, -0.0009)), (37, (-0.4, 0.2))])
def test_recovery_against_hand_calculation(tmp_path, osdi, parameters, celsius, errors):
    # at DC the lag nodes equal the errors, so the outputs see g and the recovery term alone
    vbe, vbe8, _ = by_hand(parameters, celsius, 1.8)
    body = (f"Vdd vdd 0 1.8\nNdut vdd 0 vdd vbe vbe8 tsense_model\nVhold vbe 0 {vbe + errors[0]!r}\n"
            f"Vhold8 vbe8 0 {vbe8 + errors[1]!r}")
    values = simulate(tmp_path, osdi, body, "op\nprint i(Vhold) i(Vhold8)", celsius)
    conductance = numpy.array([[parameters["g11"], parameters["g12"]], [parameters["g21"], parameters["g22"]]])
    expected = conductance @ numpy.array(errors) + recovery_by_hand(parameters, errors, celsius)
    assert [-values["i(vhold)"], -values["i(vhold8)"]] == pytest.approx(expected.tolist(), rel=1e-6, abs=1e-15)


def ode(p, target, times, enable):
    """The model's outputs and lag states after EN steps, solved apart from ngspice."""
    c = numpy.array([[p["c_vbe"] + p["c_between"], -p["c_between"]],
                     [-p["c_between"], p["c_vbe8"] + p["c_between"]]])
    g = numpy.array([[p["g11"], p["g12"]], [p["g21"], p["g22"]]])
    h = numpy.array([[p["h11"], p["h12"]], [p["h21"], p["h22"]]])
    switch = numpy.array([1 / p["r_discharge_vbe"], 1 / p["r_discharge_vbe8"]])

    def rates(time, state):
        level = enable(time)
        outputs, lags = state[:2], state[2:]
        error = outputs - level * target
        current = ((g + h) @ error - h @ lags + (1 - level) * switch * outputs
                   + level * recovery_by_hand(p, error, 37))
        return numpy.concatenate([-numpy.linalg.solve(c, current), (error - lags) / p["tau_loop"]])

    start = numpy.concatenate([target, numpy.zeros(2)])
    breaks = [0, 10e-6, 20e-6, times[-1]]
    state, results = start, {}
    for begin, end in zip(breaks, breaks[1:]):
        inside = [time for time in times if begin < time <= end]
        solution = solve_ivp(rates, (begin, end), state, method="Radau", rtol=1e-10, atol=1e-14,
                             t_eval=sorted(set(inside + [end])), max_step=0.05e-6)
        results.update({time: solution.y[:2, index] for index, time in enumerate(solution.t) if time in inside})
        state = solution.y[:, -1]
    return results


def test_enable_edges_against_a_second_solution(tmp_path, osdi, parameters):
    # EN falls at 10 us and rises at 20 us, each edge 1 ns long and half way at its middle
    times = [10.2e-6, 10.6e-6, 21e-6, 24e-6, 30e-6, 45e-6]
    body = ("Vdd vdd 0 1.8\nVen en 0 PWL(0 1.8 9.9995u 1.8 10.0005u 0 19.9995u 0 20.0005u 1.8)\n"
            "Ndut vdd 0 en vbe vbe8 tsense_model")
    measures = "\n".join(f"meas tran vbe_{index} find v(vbe) at={time}\nmeas tran vbe8_{index} find v(vbe8) at={time}"
                         for index, time in enumerate(times))
    values = simulate(tmp_path, osdi, body, f"tran 1n 50u 0 5n\n{measures}")
    vbe, vbe8, _ = by_hand(parameters, 37, 1.8)
    expected = ode(parameters, numpy.array([vbe, vbe8]), times,
                   lambda time: 0.0 if 10e-6 <= time < 20e-6 else 1.0)
    for index, time in enumerate(times):
        assert [values[f"vbe_{index}"], values[f"vbe8_{index}"]] == pytest.approx(expected[time].tolist(),
                                                                                abs=2e-5), time
    # the outputs are discharged while EN is low and back within 1 % by 25 us after it rises
    assert max(abs(values["vbe_1"]), abs(values["vbe8_1"])) < 0.02
    assert values["vbe_5"] == pytest.approx(vbe, rel=0.01)
