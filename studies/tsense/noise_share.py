import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from provenance import source_commit  # noqa: E402
from readout import Readout, ReadoutError, check_outputs, printed_values, read_record  # noqa: E402
import sizing  # noqa: E402

CORNERS = ("sf", "ff", "tt", "fs")
OUT = ROOT / "build" / "signoff" / "noise_share"
SCHEMATIC = ROOT / "build" / "spice" / "tsense.spice"
PNP_INSTANCE = "qsky130_fd_pr__pnp_05v5_w3p40l3p40"  # the kit subcircuit's transistor

# The weighted output gives the reading's noise in one run, which must agree
# with the bench's three runs and their covariance
SAME_FIGURE = 0.01

# The devices' shares must add up to the total
SUM_TOLERANCE = 0.01

SOURCE = re.compile(r"^onoise_total[._]([a-z]\S*) = (\S+)$", re.M)
DEVICE = re.compile(r"^[a-z]\.xdut\.(x\d+)\.")

class StudyError(Exception):
    pass


# DEVICES

def schematic_devices(text):
    """(model, gate or None, frozenset of the other nets, width, length) to schematic name."""
    devices = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or words[0].upper() == "XDUT":
            continue
        nets, parameters = nets_and_parameters(words)
        key = device_key(nets, parameters)
        if key is None:
            continue
        if key in devices:
            raise StudyError(f"schematic devices {devices[key]} and {words[0]} look alike")
        devices[key] = words[0][1:].upper()
    if not devices:
        raise StudyError("the schematic netlist holds no devices")
    return devices


def nets_and_parameters(words):
    """The nets and model of an instance line, and its plain name=value parameters."""
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    parameters = {}
    for word in words[first:]:
        name, separator, value = word.partition("=")
        if separator:
            parameters[name.lower()] = value
    return words[1:first], parameters


def device_key(nets, parameters):
    model = nets[-1]
    nets = [net.lower() for net in nets[:-1]]
    if "fet" in model:
        if len(nets) != 4:
            raise StudyError(f"a MOS device of {len(nets)} nets")
        return (model, nets[1], frozenset((nets[0], nets[2])),
                float(parameters.get("w", "nan")), float(parameters.get("l", "nan")))
    if "pnp" in model:
        return (model, None, frozenset(nets), None, None)
    if "res" in model:
        return (model, None, frozenset(nets[:2]), None, None)
    return None


def extracted_devices(text, schematic):
    """Each extracted device's name to its schematic device, or 'dummies' where all nets are one supply."""
    names = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        nets, parameters = nets_and_parameters(words)
        key = device_key(nets, parameters)
        if key is None:
            continue
        if len(set(net.lower() for net in nets[:-1])) == 1:
            names[words[0].lower()] = "dummies"
        elif key in schematic:
            names[words[0].lower()] = schematic[key]
        else:
            raise StudyError(f"extracted device {words[0]} ({' '.join(nets)}) matches no schematic device")
    return names


# NOISE

def weighted_deck(deck, by_vbe, by_dvbe, q1):
    """The noise bench's deck with its control block replaced by one run on the reading."""
    blocks = re.findall(r"^\.control$.*?^\.endc$", deck, re.M | re.S)
    if len(blocks) != 1:
        raise StudyError("the noise deck holds no single control block")
    # T moves by (by_vbe + by_dvbe) per volt of VBE and by -by_dvbe per volt of VBE8
    control = "\n".join([
        f"Ereading_vbe reading_vbe 0 vbe 0 {by_vbe + by_dvbe:.10g}",
        f"Ereading reading reading_vbe vbe8 0 {-by_dvbe:.10g}",
        "Iprobe_vbe 0 vbe dc 0 ac 0",
        "Iprobe_vbe8 0 vbe8 dc 0 ac 0",
        ".control",
        "set numdgt=10",
        "alter Vdd ac = 1",
        "op",
        f"let q1_beta = @{q1}[ic] / @{q1}[ib]",
        "print q1_beta",
        "noise v(reading) Vdd dec 20 1 1e9 1",
        "setplot noise2",
        "print all",
        # the reading's response at 1 Hz to current into each emitter, where
        # a PNP's own noise current flows
        "alter Vdd ac = 0",
        "alter Iprobe_vbe ac = 1",
        "ac lin 1 1 1",
        "let reading_per_vbe = abs(v(reading))",
        "print reading_per_vbe",
        "alter Iprobe_vbe ac = 0",
        "alter Iprobe_vbe8 ac = 1",
        "ac lin 1 1 1",
        "let reading_per_vbe8 = abs(v(reading))",
        "print reading_per_vbe8",
        ".endc",
    ])
    return deck.replace(blocks[0], control)


def contributions(text, names):
    """Total reading noise in K, and each schematic device's variance in K², flicker and white apart.

    ngspice prints each device's integrated noise and then that of each of
    its generators, all as rms values. A generator's name is its device's
    name with a suffix, so a name that begins another is a device's total.
    """
    total = printed_values(text, ["onoise_total"])["onoise_total"]
    sources = {}
    for name, value in SOURCE.findall(text):
        try:
            sources[name] = float(value)
        except ValueError:
            raise StudyError(f"noise source {name}: '{value}' is not a number") from None
    devices = {name for name in sources if any(other[len(name):len(name) + 1] in "._" and other != name
                                               and other.startswith(name) for other in sources)}
    if not devices:
        raise StudyError("the run printed no device's noise")
    shares = {}
    for name, value in sources.items():
        if name in devices:
            continue
        owner = [device for device in devices if name.startswith(device)]
        if len(owner) != 1:
            raise StudyError(f"noise source {name} belongs to {len(owner)} devices")
        matched = DEVICE.match(owner[0])
        if not matched or matched.group(1) not in names:
            raise StudyError(f"noise source {name} is in no extracted device of the front end")
        kind = "flicker" if name.endswith("1overf") else "white"
        share = shares.setdefault(names[matched.group(1)], {"flicker": 0.0, "white": 0.0})
        share[kind] += value ** 2
    summed = sum(share["flicker"] + share["white"] for share in shares.values())
    if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
        raise StudyError(f"the devices add up to {summed ** 0.5:.4g} K against a total of {total:.4g} K")
    return total, shares


def check_same_figure(ours, bench):
    if abs(ours / bench - 1) > SAME_FIGURE:
        raise StudyError(f"the weighted output gives {ours:.4f} °C at 3 sigma against the bench's {bench:.4f} °C")


# RUNS

def run(corner, out=OUT):
    done = subprocess.run(["signoff", "sim", "signoff/tsense.toml", "noise", "--corner", corner, "-j", "1",
                           "--out", str(out / corner)], cwd=ROOT, capture_output=True, text=True)
    source = out / corner / "spec" / "noise" / corner
    if done.returncode != 0 or not (source / "run.sp").is_file():
        raise StudyError(f"signoff sim left no noise run at {corner}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    printed = re.findall(rf"^noise {corner}: resolution_c=(\S+)$", done.stdout, re.M)
    if len(printed) != 1:
        raise StudyError(f"signoff sim printed {len(printed)} resolution lines at {corner}")
    bench = float(printed[0])
    record = read_record(source / "noise.dat", ("noise_vbe", "noise_vbe8", "noise_difference"),
                         head=("v(vbe)", "v(vbe8)"))
    vbe, vbe8 = record["v(vbe)"], record["v(vbe8)"]
    check_outputs(vbe, vbe8, "noise.dat")
    by_vbe, by_dvbe = Readout.load().sensitivities(vbe, vbe - vbe8)

    folder = out / corner / "weighted"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder)
    names = extracted_devices((folder / "cells.spice").read_text(), schematic_devices(SCHEMATIC.read_text()))
    q1 = [name for name, device in names.items() if device == "Q1"]
    if len(q1) != 1:
        raise StudyError(f"{len(q1)} extracted devices are Q1, where one is expected")
    q1 = f"q.xdut.{q1[0]}.{PNP_INSTANCE}"
    (folder / "run.sp").write_text(weighted_deck((source / "run.sp").read_text(), by_vbe, by_dvbe, q1))
    rerun = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                           env={**os.environ, "SPICE_USERINIT_DIR": str(out / corner / "spice")})
    if rerun.returncode != 0 or sizing.FAILED.search(rerun.stdout + rerun.stderr):
        raise StudyError(f"ngspice failed in {folder}:\n{rerun.stdout[-1500:]}{rerun.stderr[-1500:]}")
    total, shares = contributions(rerun.stdout, names)
    check_same_figure(3 * total, bench)
    gains = printed_values(rerun.stdout, ["reading_per_vbe", "reading_per_vbe8", "q1_beta"])
    return {"bench": bench, "total": total, "shares": shares, "gains": gains}


def report(commit, results):
    def variance(share):
        return share["flicker"] + share["white"]

    names = sorted({name for result in results.values() for name in result["shares"]},
                   key=lambda name: -max(variance(result["shares"].get(name, {"flicker": 0, "white": 0}))
                                         for result in results.values()))
    lines = [f"noise_share: 3 sigma reading noise by device, at commit {commit}",
             "total (°C): " + ", ".join(f"{corner} {3 * result['total']:.4f} (bench {result['bench']:.4f})"
                                        for corner, result in results.items()),
             "reading per current into VBE and VBE8 at 1 Hz (°C/nA): " + ", ".join(
                 f"{corner} {1e-9 * result['gains']['reading_per_vbe']:.4f} and "
                 f"{1e-9 * result['gains']['reading_per_vbe8']:.4f}" for corner, result in results.items()),
             "current gain of Q1: " + ", ".join(f"{corner} {result['gains']['q1_beta']:.2f}"
                                                 for corner, result in results.items()),
             "device   " + "  ".join(f"{corner + ' (°C)':>9} {'share':>6} {'flicker':>7}" for corner in results)]
    for name in names:
        cells = []
        for result in results.values():
            share = result["shares"].get(name, {"flicker": 0.0, "white": 0.0})
            whole = variance(share)
            cells.append(f"{3 * whole ** 0.5:9.4f} {100 * whole / result['total'] ** 2:5.1f}% "
                         f"{100 * share['flicker'] / whole if whole else 0:6.1f}%")
        lines.append(f"{name:<8} " + "  ".join(cells))
    return lines


def main():
    commit = source_commit(OUT)
    try:
        results = {corner: run(corner) for corner in CORNERS}
    except (StudyError, ReadoutError) as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(commit, results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
