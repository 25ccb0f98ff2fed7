#!/usr/bin/env python3
"""Model parameters from the block decks at one corner, and the model's figures.

`characterise.py model` runs the trim search and the block decks at the code it finds, and prints
INL, DNL and missing codes of the model, worst over four load patterns, with the codes at the
ends of the input range widened by 3 sigma of offset, the top at the slowest slope that the trim
leaves and the bottom at the fastest. `characterise.py agree` runs the block decks
at trim 1000, the channel deck's code, and prints how far the model's codes lie from the
transistors' for the same held inputs.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Optional
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from linearity import linearity, read_transfer, worst  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LSB = 400e-3 / 1024
COUNT_PERIOD = 16e-9
LEVELS_MV = (50, 100, 200, 300, 400)
OVERFLOW = 1024
CHANNEL_TRIM = 8

# The plan's budget for the comparator's offset sigma sets the input range that
# the sweep must convert, wider than the extracted comparator's own sigma.
OFFSET_SIGMA = 2e-3
TOP_INPUT = 400e-3 + 3 * OFFSET_SIGMA
BOTTOM_INPUT = 50e-3 - 3 * OFFSET_SIGMA

# A trimmed part lies within half a trim step (1.115 %) of the nominal slope
# wherever its code falls inside the range; the margin above that covers unequal
# steps, and the 30-seed trim run at ss_cold and ff_hot stays inside it. The code
# map is judged at both ends of it.
NOMINAL_SLOPE = LSB / COUNT_PERIOD
TRIM_RESIDUAL = 0.0125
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


def set_parameter(deck_text, name, value):
    """The deck with its one '.param NAME=VALUE' line set to value."""
    line = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+[ \t]*$",
                      re.IGNORECASE | re.MULTILINE)
    found = len(line.findall(deck_text))
    if found != 1:
        raise CharacterisationError(f"the deck has {found} lines '.param {name}=...', not one")
    return line.sub(f".param {name}={value:.12g}", deck_text)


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

    def run(self, bench, minutes=30, parameters=None):
        """Run benches/BENCH.sp at this corner in a folder of its own and return its figures."""
        folder = self.folder / bench
        folder.mkdir(parents=True, exist_ok=True)
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        for name, value in (parameters or {}).items():
            text = set_parameter(text, name, value)
        deck = compose(text, self.header, self.netlist, f"{bench} deck for the model")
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


def load_step(step_uv, own_step_uv):
    """A load's step on the ramp, the larger of the ramp deck's two.

    The loads, on a bias of their own, give the step through their inputs alone.
    The channel's own comparator takes its bias from the block that biases the ramp,
    so its step also holds what passes through the bias."""
    return own_step_uv if abs(own_step_uv) > abs(step_uv) else step_uv


def model_parameters(ramp, delay, offset, noise):
    """The model's parameter set from the block figures, in SI units."""
    v0_mv, slope_mv_us, k, step_uv, own_step_uv = require(
        ramp, ["ramp_v0_mv", "ramp_slope_mv_us", "ramp_k", "ramp_step_uv", "ramp_own_step_uv"],
        "ramp")
    (vos_mv,) = require(offset, ["vos_mv"], "offset")
    (vn_mv,) = require(noise, ["vn_mv"], "noise")
    parameters = {
        "clock_period": COUNT_PERIOD,
        "v0": v0_mv * 1e-3,
        "slope": slope_mv_us * 1e3,
        "curvature": k,
        "step_v": load_step(step_uv, own_step_uv) * 1e-6,
        "vos": vos_mv * 1e-3,
        "noise_v": vn_mv * 1e-3,
        "noise": 0,
        "seed": 1,
    }

    # The delay deck times the output from the ramp crossing the held node, at the
    # model's slope, so the static offset, which the model adds to the threshold,
    # is taken out of it at that slope.
    delays, shifts = [], []
    for level in LEVELS_MV:
        delay_ns, pedestal_uv, kick_uv = require(
            delay, [f"delay_{level}_ns", f"pedestal_uv_{level}", f"kick_uv_{level}"], "delay")
        volts = level * 1e-3
        delays.append((volts, delay_ns * 1e-9 - parameters["vos"] / parameters["slope"]))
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


def code_for(pairs, volts):
    """The code of the nearest swept input at or below volts."""
    below = [code for level, code in pairs if level <= volts + 1e-12]
    if not below:
        raise CharacterisationError(f"no swept input at or below {volts} V")
    return below[-1]


@dataclass
class Coverage:
    top_v: float
    code_top: Optional[int]
    code_bottom: int


def coverage(pairs, name):
    """Highest input converted below the first overflow, and the codes of TOP_INPUT (None where
    the sweep overflows below it) and BOTTOM_INPUT."""
    first = next((i for i, (_, code) in enumerate(pairs) if code >= OVERFLOW), None)
    if first is None:
        raise CharacterisationError(f"sweep {name}: no overflow, so its top is unknown")
    if first == 0:
        raise CharacterisationError(f"sweep {name}: the first input overflows")
    top = pairs[first - 1][0]
    converted = pairs[:first]
    code_top = code_for(converted, TOP_INPUT) if top >= TOP_INPUT else None
    return Coverage(top, code_top, code_for(converted, BOTTOM_INPUT))


def worst_coverage(results):
    """Lowest top, highest code at the top (None if any pattern overflows below it) and lowest
    code at the bottom, over load patterns."""
    if not results:
        raise CharacterisationError("no sweep to judge")
    tops = [r.code_top for r in results]
    return Coverage(min(r.top_v for r in results), None if None in tops else max(tops),
                    min(r.code_bottom for r in results))


def model_figures(corner, parameters):
    """Worst linearity and coverage over the load patterns, each pattern listed."""
    results, ranges = [], []
    for name, loads in LOAD_PATTERNS.items():
        pairs = sweep_pairs(run_model(corner.folder / f"sweep_{name}", parameters, loads))
        result = linearity(pairs)
        span = coverage(pairs, name)
        results.append(result)
        ranges.append(span)
        code_top = "none" if span.code_top is None else span.code_top
        print(f"# sweep {name}: inl {result.inl_lsb:.4f} dnl {result.dnl_lsb:.4f} "
              f"missing {result.missing_codes} top {span.top_v * 1e3:.3f} mV "
              f"codes {code_top} and {span.code_bottom}")
    return worst(results), worst_coverage(ranges)


@dataclass
class CodeMap:
    code_top: Optional[int]
    code_bottom: int
    above_start: int


def with_slope(parameters, slope):
    """The parameter set with the ramp's slope replaced and its curvature kept in LSB."""
    changed = dict(parameters)
    changed["slope"] = slope
    changed["curvature"] = parameters["curvature"] * (slope / parameters["slope"]) ** 2
    return changed


def code_map(corner, parameters, residual=TRIM_RESIDUAL):
    """Code of TOP_INPUT at the slowest slope that the trim leaves and of BOTTOM_INPUT at the
    fastest, worst over the load patterns, and how far the latter lies above the code of an
    input at the ramp's start (the first converted step)."""
    slow = with_slope(parameters, NOMINAL_SLOPE * (1 - residual))
    fast = with_slope(parameters, NOMINAL_SLOPE * (1 + residual))
    slow_spans, fast_spans, margins = [], [], []
    for name, loads in LOAD_PATTERNS.items():
        pairs = sweep_pairs(run_model(corner.folder / f"slow_{name}", slow, loads))
        slow_spans.append(coverage(pairs, f"slow_{name}"))
        pairs = sweep_pairs(run_model(corner.folder / f"fast_{name}", fast, loads))
        fast_spans.append(coverage(pairs, f"fast_{name}"))
        margins.append(fast_spans[-1].code_bottom - pairs[0][1])
    return CodeMap(worst_coverage(slow_spans).code_top, worst_coverage(fast_spans).code_bottom,
                   min(margins))


def code_error(model_codes, channel_codes):
    """Largest distance between the model's codes and the channel's, input by input."""
    if not model_codes or len(model_codes) != len(channel_codes):
        raise CharacterisationError("the model and the channel give unlike sets of codes")
    return max(abs(model - channel) for model, channel in zip(model_codes, channel_codes))


def trim_code_of(value):
    """The trim search's code, a whole number from 0 to 15."""
    if value != int(value) or not 0 <= value <= 15:
        raise CharacterisationError(f"trim: trim_code {value} is not a code from 0 to 15")
    return int(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("figure", choices=["model", "agree"])
    arguments = parser.parse_args()
    try:
        corner = Corner()

        # The decks that need no other deck's figure run beside the trim, ramp and
        # delay chain, each ngspice on one thread, to shorten the corner's run.
        with ThreadPoolExecutor(max_workers=3) as pool:
            offset_job = pool.submit(corner.run, "offset")
            noise_job = pool.submit(corner.run, "noise")
            channel_job = (pool.submit(corner.run, "channel", 40)
                           if arguments.figure == "agree" else None)
            if arguments.figure == "model":
                (value,) = require(corner.run("trim"), ["trim_code"], "trim")
                trim_code = trim_code_of(value)
            else:
                trim_code = CHANNEL_TRIM
            ramp = corner.run("ramp", parameters={"trim_code": trim_code})
            (slope_mv_us,) = require(ramp, ["ramp_slope_mv_us"], "ramp")
            delay = corner.run("delay", parameters={"slope_mv_us": slope_mv_us})
            offset = offset_job.result()
            noise = noise_job.result()
            channel = channel_job.result() if channel_job else None
        parameters = model_parameters(ramp, delay, offset, noise)
        for name, value in parameters.items():
            print(f"# {name} {value:.6g}")

        if arguments.figure == "model":
            result, span = model_figures(corner, parameters)
            print(f"trim_code = {trim_code}")
            print(f"inl_lsb = {result.inl_lsb:.4f}")
            print(f"dnl_lsb = {result.dnl_lsb:.4f}")
            print(f"missing_codes = {result.missing_codes}")
            print(f"noise_lsb = {parameters['noise_v'] / LSB:.4f}")
            print(f"model_lsb_uv = {result.lsb_v * 1e6:.3f}")
            print(f"sweep_top_mv = {span.top_v * 1e3:.3f}")
            codes = code_map(corner, parameters)
            if codes.code_top is None:
                print(f"# a sweep at the slowest trimmed slope overflows below "
                      f"{TOP_INPUT * 1e3:.0f} mV, so code_400_plus_3sigma is not given")
            else:
                print(f"code_400_plus_3sigma = {codes.code_top}")
            print(f"code_50_minus_3sigma = {codes.code_bottom}")
            print(f"codes_above_start = {codes.above_start}")
        else:
            code_lo, code_hi, v_lo, v_hi = require(
                channel, ["code_lo", "code_hi", "v_lo_mv", "v_hi_mv"], "channel")
            pairs = sweep_pairs(run_model(corner.folder / "sweep_spread", parameters,
                                          LOAD_PATTERNS["spread"]))
            model_lo = code_for(pairs, v_lo * 1e-3)
            model_hi = code_for(pairs, v_hi * 1e-3)
            print(f"model_code_lo = {model_lo}")
            print(f"model_code_hi = {model_hi}")
            print(f"code_err_lsb = {code_error([model_lo, model_hi], [code_lo, code_hi]):.0f}")
    except (CharacterisationError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
