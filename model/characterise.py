#!/usr/bin/env python3
"""Model parameters from the block decks at one corner, and the model's figures.

`characterise.py model` prints INL, DNL and missing codes of the model, worst over four load
patterns. `characterise.py agree` also runs the channel deck and prints how far the model's codes
lie from the transistors' for the same held inputs.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from linearity import linearity, read_transfer, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LSB = 400e-3 / 1024
COUNT_PERIOD = 16e-9
BENCH_SLOPE = LSB / COUNT_PERIOD
LEVELS_MV = (50, 100, 200, 300, 400)
SWEEP = ROOT / "build" / "model" / "rs_sweep.vvp"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)", re.IGNORECASE)

LOAD_PATTERNS = {
    "spread": [50e-3 + 25e-3 * i for i in range(15)],
    "all_50": [50e-3] * 15,
    "all_225": [225e-3] * 15,
    "all_400": [400e-3] * 15,
}


class CharacterisationError(RuntimeError):
    pass


def figures_of(text):
    """'name = number' lines of a run's output; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def check_log(text, bench):
    """A run whose log reports an ngspice error or a failed measure is void, since a failed
    .meas keeps its old value."""
    for line in text.splitlines():
        if re.match(r"\s*Error\b", line) or "failed!" in line:
            raise CharacterisationError(f"{bench}: ngspice reported: {line.strip()}")


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacterisationError(f"{bench}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def compose(bench_text, header_text, netlist, title):
    """One deck: title, the corner's header, the cells, the kit's cells, then the bench body."""
    body = bench_text.splitlines()[1:]
    lines = [f"* {title}", header_text.rstrip(), f".include {netlist}",
             f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}"]
    for line in body:
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = match.group(1) + str(ROOT / match.group(2)) + line[match.end():]
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def spiceinit():
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {pdk / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


class Corner:
    def __init__(self):
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
            if not os.environ.get(name):
                raise CharacterisationError(f"{name} is not set; run this through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])

    def run(self, bench, minutes=30):
        """Run benches/BENCH.sp at this corner in a folder of its own and return its figures."""
        folder = self.folder / bench
        folder.mkdir(parents=True, exist_ok=True)
        deck = compose((ROOT / "benches" / f"{bench}.sp").read_text(), self.header,
                       self.netlist, f"{bench} deck for the model")
        (folder / "run.sp").write_text(deck)
        (folder / ".spiceinit").write_text(spiceinit())
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                    text=True, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise CharacterisationError(f"{bench}: ngspice ran past {minutes} minutes") from None
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0:
            raise CharacterisationError(f"{bench}: ngspice exited with {result.returncode}")
        check_log(log, bench)
        return figures_of(result.stdout)


def polynomial_fit(points, order):
    """Least-squares coefficients c0..c_order of y = sum c_i x^i."""
    size = order + 1
    if len(points) < size:
        raise CharacterisationError(f"{len(points)} points cannot fix a polynomial of order {order}")
    matrix = [[sum(x ** (i + j) for x, _ in points) for j in range(size)] for i in range(size)]
    vector = [sum(y * x ** i for x, y in points) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise CharacterisationError("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def model_parameters(ramp, delay, offset, noise):
    """The model's parameter set from the block figures, in SI units."""
    v0_mv, slope_mv_us, k, step_uv = require(
        ramp, ["ramp_v0_mv", "ramp_slope_mv_us", "ramp_k", "ramp_step_uv"], "ramp")
    (vos_mv,) = require(offset, ["vos_mv"], "offset")
    (vn_mv,) = require(noise, ["vn_mv"], "noise")
    parameters = {
        "clock_period": COUNT_PERIOD,
        "v0": v0_mv * 1e-3,
        "slope": slope_mv_us * 1e3,
        "curvature": k,
        "step_v": step_uv * 1e-6,
        "vos": vos_mv * 1e-3,
        "noise_v": vn_mv * 1e-3,
        "noise": 0,
        "seed": 1,
    }

    # The delay deck times the output from the ramp crossing the held node, so the
    # static offset, which the model adds to the threshold, is taken out of it.
    delays, shifts = [], []
    for level in LEVELS_MV:
        delay_ns, pedestal_uv, kick_uv = require(
            delay, [f"delay_{level}_ns", f"pedestal_uv_{level}", f"kick_uv_{level}"], "delay")
        volts = level * 1e-3
        delays.append((volts, delay_ns * 1e-9 - parameters["vos"] / BENCH_SLOPE))
        shifts.append((volts, (pedestal_uv + kick_uv) * 1e-6))
    for i, value in enumerate(polynomial_fit(delays, 2)):
        parameters[f"td_{i}"] = value
    for i, value in enumerate(polynomial_fit(shifts, 2)):
        parameters[f"shift_{i}"] = value
    return parameters


def write_parameters(path, parameters, loads):
    lines = [f"{name} {value:.12g}" for name, value in parameters.items()]
    lines.append(f"loads {len(loads)}")
    lines += [f"load_{i} {level:.12g}" for i, level in enumerate(loads, 1)]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, loads, plusargs=()):
    """The model's sweep output for one load pattern."""
    if not SWEEP.exists():
        raise CharacterisationError(f"{SWEEP.relative_to(ROOT)} is not built; run make first")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "model.params"
    write_parameters(path, parameters, loads)
    result = subprocess.run(["vvp", "-n", str(SWEEP), f"+params={path}", *plusargs],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterisationError(f"the model sweep exited with {result.returncode}")
    return result.stdout.splitlines()


def sweep_pairs(lines):
    """Sweep lines with the leading overflow (inputs below the ramp's start) left out."""
    pairs = read_transfer(lines)
    first = next((i for i, (_, code) in enumerate(pairs) if code < 1024), None)
    if first is None:
        raise CharacterisationError("the model converted no input")
    return pairs[first:]


def model_figures(corner, parameters):
    results = []
    for name, loads in LOAD_PATTERNS.items():
        lines = run_model(corner.folder / f"sweep_{name}", parameters, loads)
        results.append(linearity(sweep_pairs(lines)))
    return worst(results)


def code_for(pairs, volts):
    """The code of the nearest swept input at or below volts."""
    below = [code for level, code in pairs if level <= volts + 1e-12]
    if not below:
        raise CharacterisationError(f"no swept input at or below {volts} V")
    return below[-1]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("figure", choices=["model", "agree"])
    arguments = parser.parse_args()
    try:
        corner = Corner()
        ramp = corner.run("ramp")
        delay = corner.run("delay")
        offset = corner.run("offset")
        noise = corner.run("noise")
        parameters = model_parameters(ramp, delay, offset, noise)
        for name, value in parameters.items():
            print(f"# {name} {value:.6g}")

        if arguments.figure == "model":
            result = model_figures(corner, parameters)
            print(f"inl_lsb = {result.inl_lsb:.4f}")
            print(f"dnl_lsb = {result.dnl_lsb:.4f}")
            print(f"missing_codes = {result.missing_codes}")
            print(f"noise_lsb = {parameters['noise_v'] / LSB:.4f}")
            print(f"model_lsb_uv = {result.lsb_v * 1e6:.3f}")
        else:
            channel = corner.run("channel", minutes=40)
            code_lo, code_hi, v_lo, v_hi = require(
                channel, ["code_lo", "code_hi", "v_lo_mv", "v_hi_mv"], "channel")
            pairs = sweep_pairs(run_model(corner.folder / "sweep_spread", parameters,
                                          LOAD_PATTERNS["spread"]))
            model_lo = code_for(pairs, v_lo * 1e-3)
            model_hi = code_for(pairs, v_hi * 1e-3)
            print(f"model_code_lo = {model_lo}")
            print(f"model_code_hi = {model_hi}")
            print(f"code_err_lsb = {max(abs(model_lo - code_lo), abs(model_hi - code_hi)):.0f}")
    except (CharacterisationError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
