#!/usr/bin/env python3
"""Write doc/figures.md, the datasheet's table of figures, from the reports of signoff runs."""

import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/channel.toml", "signoff/rs_bias.toml", "signoff/rs_ramp.toml",
           "signoff/rs_hold.toml", "signoff/rs_preamp.toml", "signoff/rs_stage2.toml",
           "signoff/rs_shift.toml")
BENCHES = ("bias", "ramp", "trim", "hold", "delay", "noise", "powerdown", "wake", "channel", "model")
COMMANDS = ("model",)
UNITS = ("_ua", "_na", "_us", "_ns", "_mv", "_uv", "_lsb", "_fc", "_pct", "_k")
SOURCES = {
    "model": "model",
    "agree": "model and transistors",
    "logic": "RTL in Icarus",
    "flow": "routed netlist",
}


class ReportError(RuntimeError):
    pass


def entries_of(config, key):
    """Each [[key]] entry of a configuration and of the files it includes."""
    data = tomllib.loads(config.read_text())
    entries = []
    include = data.get("include")
    if include:
        entries += entries_of(ROOT / include, key)
    return entries + list(data.get(key, []))


def name_of(config):
    data = tomllib.loads(config.read_text())
    return data.get("name", config.stem)


def limit_of(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def source_of(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if not netlists:
        raise ReportError(f"row {row['name']} has no netlist in the run's values")
    if netlists == {"layout"}:
        return "transistors, extracted layout"
    # signoff calls a run schematic when any block in it is, and rs_bias is in every bench
    return "transistors, drawn blocks extracted"


def outside(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def corner_of(record):
    return record["where"].split(",")[0].strip()


def value_text(value):
    return f"{value:.4g}"


def table(config, folder, whole_run, benches=()):
    """The rows of one run; a whole run has a report, and a sim only its values."""
    name = name_of(config)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path) if whole_run else (values_path,):
        if not path.exists():
            raise ReportError(f"{path.relative_to(ROOT)} is missing; run signoff first")
    report = json.loads(report_path.read_text()) if whole_run else {}
    values = {}
    with values_path.open() as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    corners = [corner["name"] for corner in entries_of(config, "corner")]
    if not whole_run:
        measured = {corner_of(record) for records in values.values() for record in records}
        corners = [corner for corner in corners if corner in measured]

    lines = [f"## {name}", ""]
    if report:
        lines += [f"Verdict of the run: {report['verdict']}.", ""]
    lines += ["| row | limit | unit | " + " | ".join(corners) + " | from |",
              "|---|---|---|" + "---|" * len(corners) + "---|"]
    for row in entries_of(config, "spec"):
        records = values.get(row["name"], [])
        ran = row["figure"].split(".")[0] in benches
        if not records and not whole_run and not ran:
            continue
        by_corner = {}
        for record in records:
            by_corner.setdefault(corner_of(record), []).append(float(record["value"]))
        cells = []
        for corner in corners:
            found = by_corner.get(corner)
            if not found:
                # a sim records only what ran, so a row held everywhere that lacks a
                # corner had a run that gave no value
                cells.append("not measured" if (records or ran) and not whole_run
                             and "corners" not in row else "")
                continue
            if len(found) == 1:
                text = value_text(found[0])
            else:
                text = f"{value_text(min(found))} to {value_text(max(found))}"
            if "corners" in row and corner not in row["corners"]:
                text += " (not judged at this corner)"
            elif not row.get("stretch") and any(outside(row, value) for value in found):
                text += " (missed)"
            cells.append(text)
        netlists = {record["netlist"] for record in records if record.get("netlist")}
        source = source_of(row, netlists) if records else "not measured"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit_of(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source} |")
    areas = {key: value for key, value in report.get("figures", {}).items()
             if key.endswith(".area_um2") or key.endswith(".wiring_fF")}
    if areas:
        lines += ["", "| figure | value |", "|---|---|"]
        lines += [f"| {key} | {value:.4g} |" for key, value in sorted(areas.items())]
    return lines


def bench_figures(folder):
    """Figures that the channel's benches printed at each corner, from the run's logs."""
    sys.path.insert(0, str(ROOT / "model"))
    from characterise import figures_of

    lines = ["## Bench figures", "",
             "Figures printed by the channel's testbenches in the same run, drawn blocks extracted.",
             "Those under model come from the real-number model at the trim code that its corner's",
             "search finds.", ""]
    for bench in BENCHES:
        found = {}
        for corner in ("tt", "ss_cold", "ff_hot"):
            log = folder / "spec" / bench / corner / ("command.log" if bench in COMMANDS else "run.log")
            if log.exists():
                found[corner] = figures_of(log.read_text())
        if not found:
            raise ReportError(f"no run.log of bench {bench} in {folder.relative_to(ROOT)}")
        names = sorted({name for figures in found.values() for name in figures
                        if name.endswith(UNITS) or name.startswith(("code_", "trim_code"))})
        lines += [f"### {bench}", "", "| figure | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
        for name in names:
            cells = [value_text(found[c][name]) if name in found.get(c, {}) else ""
                     for c in ("tt", "ss_cold", "ff_hot")]
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


TRIM_SPREAD_CORNERS = ("ss_cold", "ff_hot")
TRIM_SPREAD_SAMPLES = 30
TRIM_SPREAD_LIMIT = 1.25


def trim_spread(folder):
    """Each mismatch sample's trim search from the runs of `make trim-spread`."""
    sys.path.insert(0, str(ROOT / "model"))
    from characterise import figures_of

    lines = []
    for corner in TRIM_SPREAD_CORNERS:
        samples = []
        for number in range(1, TRIM_SPREAD_SAMPLES + 1):
            log = folder / "spec" / "trim" / f"{corner}_sample_{number}" / "run.log"
            if not log.exists():
                raise ReportError(f"{log} is missing; run make trim-spread")
            figures = figures_of(log.read_text())
            for name in ("trim_code", "gain_err_pct", "gain_err_1000_pct"):
                if name not in figures:
                    raise ReportError(f"{log} gives no {name}")
            samples.append(figures)
        untrimmed = [sample["gain_err_1000_pct"] for sample in samples]
        mean = sum(untrimmed) / len(untrimmed)
        sigma = (sum((value - mean) ** 2 for value in untrimmed) / (len(untrimmed) - 1)) ** 0.5
        residuals = [sample["gain_err_pct"] for sample in samples]
        misses = [number for number, value in enumerate(residuals, 1)
                  if abs(value) > TRIM_SPREAD_LIMIT]
        lines += [f"## {corner}", "",
                  f"Slope error at code 1000: mean {mean:+.3f} %, sigma {sigma:.3f} %. "
                  f"After trim: {min(residuals):+.3f} to {max(residuals):+.3f} %. "
                  f"Samples outside +-{TRIM_SPREAD_LIMIT} %: "
                  + (", ".join(str(number) for number in misses) if misses else "none") + ".", "",
                  "| sample | error at 1000 (%) | trim code | error after trim (%) |",
                  "|---|---|---|---|"]
        for number, sample in enumerate(samples, 1):
            lines.append(f"| {number} | {sample['gain_err_1000_pct']:+.3f} | "
                         f"{int(sample['trim_code'])} | {sample['gain_err_pct']:+.3f} |")
        lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossings", action="store_true",
                        help="write doc/crossings.md from the crossing benches instead")
    parser.add_argument("--supply-crossings", action="store_true",
                        help="write doc/supply-crossings.md from the split-supply runs instead")
    parser.add_argument("--trim-spread", action="store_true",
                        help="write doc/trim-spread.md from the mismatch samples of the trim search")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    if changed:
        commit += " with uncommitted changes"
    if arguments.trim_spread:
        lines = ["# Trim over mismatch", "",
                 "This file is generated by doc/figures.py from `make trim-spread`, which runs the",
                 f"trim search on {TRIM_SPREAD_SAMPLES} fixed mismatch samples at ss_cold and ff_hot "
                 f"(schematic), at commit {commit}.",
                 "Do not edit it by hand.", ""]
        try:
            lines += trim_spread(ROOT / "build/signoff/trim-spread")
        except (ReportError, KeyError, ValueError) as error:
            print(f"figures: {error}", file=sys.stderr)
            return 1
        (ROOT / "doc" / "trim-spread.md").write_text("\n".join(lines))
        return 0
    if arguments.supply_crossings:
        runs = [("sweeps/crossings.toml", "build/signoff/crossings-split", False,
                 ("powerdown", "powerup", "wake", "channel"))]
        output = ROOT / "doc" / "supply-crossings.md"
        lines = ["# Supply crossings", "",
                 "This file is generated by doc/figures.py from `make supply-crossings`, which runs",
                 "the power-down, power-up, wake and channel decks with VDDA and VDDD 0.24 V apart",
                 "either way at ff_hot and ss_cold (the power-up deck raises VDDD 10 us after",
                 f"VDDA), at commit {commit}. Every analog block is simulated from its extracted",
                 "layout. Do not edit it by hand.", ""]
    elif arguments.crossings:
        runs = [("sweeps/crossings.toml", "build/signoff/crossings", False,
                 ("bias", "ramp", "hold", "delay", "noise", "powerdown")),
                ("sweeps/crossings.toml", "build/signoff/crossings-shunted", False,
                 ("trim_shunted", "channel_shunted"))]
        output = ROOT / "doc" / "crossings.md"
        lines = ["# Crossings", "",
                 "This file is generated by doc/figures.py from `make crossings`, which runs the",
                 "blocks' short benches at the crossings of the specification's ranges that the",
                 f"sign-off corners leave out, at commit {commit}. Do not edit it by hand.", ""]
    else:
        runs = [(config, f"build/signoff/{Path(config).stem}", True, ()) for config in CONFIGS]
        output = ROOT / "doc" / "figures.md"
        lines = ["# Figures", "",
                 "This file is generated by doc/figures.py from the reports of `signoff run` on each",
                 f"configuration in signoff/, run at commit {commit}. Do not edit it by hand.",
                 "A value range in a cell is the spread of the mismatch samples at that corner.",
                 "In the channel's benches every analog block (rs_bias, rs_ramp, rs_hold,",
                 "rs_preamp, rs_stage2 and rs_shift) is simulated from its extracted layout.", ""]
    try:
        for config, folder, whole_run, benches in runs:
            lines += table(ROOT / config, ROOT / folder, whole_run, benches) + [""]
        if not (arguments.crossings or arguments.supply_crossings):
            lines += bench_figures(ROOT / "build/signoff/channel")
    except (ReportError, KeyError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    output.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
