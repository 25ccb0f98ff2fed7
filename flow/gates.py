#!/usr/bin/env python3

import argparse
import re
import sys

INSTANCE_LINE = re.compile(r"^(\s*)([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(")
FIGURE = re.compile(r"^(failures|conversions) = (\d+)$")
TIMESCALE = re.compile(r"`timescale\s+(\S+\s*/\s*\S+)")
COMPILE_NOTES = (
    "sorry: ifnone with an edge-sensitive path is not supported.",
    "warning: Timing checks are not supported.",
)
DELAY_KINDS = ("IOPATH", "COND", "INTERCONNECT")


class GateError(Exception):
    pass


def read(path):
    try:
        with open(path) as source:
            return source.read()
    except OSError as error:
        raise GateError(f"{path}: {error.strerror}")


# sdf as nested lists of atoms, each list with its span in the text
class Node:

    def __init__(self, start):
        self.items = []
        self.start = start
        self.end = None

    def keyword(self):
        return self.items[0] if self.items and isinstance(self.items[0], str) else None

    def lists(self, keyword=None):
        return [item for item in self.items
                if isinstance(item, Node) and (keyword is None or item.keyword() == keyword)]


def parse_sdf(text, path):
    stack = [Node(0)]
    index = 0
    while index < len(text):
        char = text[index]
        if char.isspace():
            index += 1
        elif char == "(":
            node = Node(index)
            stack[-1].items.append(node)
            stack.append(node)
            index += 1
        elif char == ")":
            if len(stack) == 1:
                raise GateError(f"{path}: unbalanced ')' at offset {index}")
            stack.pop().end = index + 1
            index += 1
        elif char == '"':
            close = text.find('"', index + 1)
            if close < 0:
                raise GateError(f"{path}: unterminated string")
            stack[-1].items.append(text[index:close + 1])
            index = close + 1
        else:
            start = index
            while index < len(text) and not text[index].isspace() and text[index] not in '()"':
                index += 2 if text[index] == "\\" else 1
            stack[-1].items.append(text[start:index])
    if len(stack) != 1:
        raise GateError(f"{path}: unbalanced '('")
    roots = stack[0].lists()
    if len(roots) != 1 or roots[0].keyword() != "DELAYFILE":
        raise GateError(f"{path}: not one DELAYFILE")
    return roots[0]


def iopath_key(node):
    if len(node.items) < 3:
        raise GateError("IOPATH without its ports")
    source = node.items[1]
    if isinstance(source, Node):
        if len(source.items) != 2:
            raise GateError("IOPATH with a garbled edge")
        source = source.items[1]
    return source, node.items[2]


def check_values(node, path):
    values = node.items[3:]
    if not values:
        raise GateError(f"{path}: {node.keyword()} without a delay")
    for value in values:
        if not isinstance(value, Node) or not all(isinstance(item, str) for item in value.items):
            raise GateError(f"{path}: {node.keyword()} with a garbled delay")
        if not value.items:
            continue
        fields = " ".join(value.items).split(":")
        if len(fields) != 3 or not fields[2].strip():
            raise GateError(f"{path}: a delay without its late value ({' '.join(value.items)})")


def sdf_contents(text, path):
    """Counts of what the SDF holds, and the spans of its COND entries."""
    root = parse_sdf(text, path)
    counts = {"cells": 0, "IOPATH": 0, "COND": 0, "INTERCONNECT": 0, "TIMINGCHECK": 0}
    conditional = []
    for cell in root.lists("CELL"):
        counts["cells"] += 1
        instance = cell.lists("INSTANCE")
        if len(instance) != 1:
            raise GateError(f"{path}: a CELL without one INSTANCE")
        name = " ".join(instance[0].items[1:]) or "(top)"
        plain = set()
        conditions = []
        for delay in cell.lists("DELAY"):
            for kind in delay.lists():
                if kind.keyword() != "ABSOLUTE":
                    raise GateError(f"{path}: {name}: {kind.keyword()} delays are not read")
                for entry in kind.lists():
                    keyword = entry.keyword()
                    if keyword not in DELAY_KINDS:
                        raise GateError(f"{path}: {name}: {keyword} is not read")
                    counts[keyword] += 1
                    if keyword == "IOPATH":
                        plain.add(iopath_key(entry))
                        check_values(entry, path)
                    elif keyword == "COND":
                        paths = entry.lists("IOPATH")
                        if len(paths) != 1:
                            raise GateError(f"{path}: {name}: a COND without one IOPATH")
                        conditions.append(iopath_key(paths[0]))
                        conditional.append((entry.start, entry.end))
                    else:
                        check_values(entry, path)
        for key in conditions:
            if key not in plain:
                raise GateError(f"{path}: {name}: IOPATH {key[0]} {key[1]} is conditional only")
        counts["TIMINGCHECK"] += len(cell.lists("TIMINGCHECK"))
    if counts["IOPATH"] == 0:
        raise GateError(f"{path}: no IOPATH")
    return counts, conditional


def without_conditions(text, spans):
    pieces = []
    last = 0
    for start, end in sorted(spans):
        line_start = text.rfind("\n", 0, start) + 1
        cut = line_start if not text[line_start:start].strip() else start
        pieces.append(text[last:cut])
        last = end + 1 if text[end:end + 1] == "\n" else end
    pieces.append(text[last:])
    return "".join(pieces)


def netlist_shape(text):
    """The netlist's lines with every instance name taken out, and the names."""
    lines = []
    names = []
    for line in text.splitlines():
        match = INSTANCE_LINE.match(line)
        if match and match.group(2) != "module":
            names.append(match.group(3))
            line = f"{match.group(1)}{match.group(2)} NAME {line[match.end() - 1:]}"
        lines.append(line)
    return lines, names


def same_netlist(flow_path, renamed_path):
    flow, flow_names = netlist_shape(read(flow_path))
    renamed, names = netlist_shape(read(renamed_path))
    if not flow_names:
        raise GateError(f"{flow_path}: no cell instance")
    if flow != renamed:
        raise GateError(f"{renamed_path} differs from {flow_path} beyond instance names")
    if any(name.startswith("\\") for name in names):
        raise GateError(f"{renamed_path}: an escaped instance name is left")
    if len(set(names)) != len(names):
        raise GateError(f"{renamed_path}: two instances share a name")
    return len(names)


def compile_notes(path):
    notes = 0
    for line in read(path).splitlines():
        if not line.strip():
            continue
        if not any(note in line for note in COMPILE_NOTES):
            raise GateError(f"{path}: unexpected line: {line.strip()}")
        notes += 1
    return notes


def run_figures(log_path, counts):
    figures = {}
    loaded = False
    interconnects = 0
    conditions = 0
    timing_checks = 0
    for line in read(log_path).splitlines():
        line = line.strip()
        if "SDF ERROR" in line:
            raise GateError(f"{log_path}: {line}")
        if "SDF WARNING" in line:
            if line.endswith("TIMINGCHECK not supported."):
                timing_checks += 1
            elif line.endswith("COND not supported."):
                conditions += 1
            else:
                raise GateError(f"{log_path}: {line}")
        elif line.startswith("SDF INFO: Loading "):
            loaded = True
        elif "SDF INFO" in line:
            interconnects += line.endswith("Created a vpiInterModPath")
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise GateError(f"{log_path}: {match.group(1)} given twice")
            figures[match.group(1)] = int(match.group(2))
    if not loaded:
        raise GateError(f"{log_path}: no SDF was loaded")
    for name in ("failures", "conversions"):
        if name not in figures:
            raise GateError(f"{log_path}: no {name} figure")
    if figures["conversions"] == 0:
        raise GateError(f"{log_path}: no conversion")
    for kind, seen in (("INTERCONNECT", interconnects), ("COND", conditions),
                       ("TIMINGCHECK", timing_checks)):
        if seen != counts[kind]:
            raise GateError(f"{log_path}: {seen} of {counts[kind]} {kind} entries reported")
    return figures


def command_sdf(arguments):
    text = read(arguments.sdf)
    counts, spans = sdf_contents(text, arguments.sdf)
    trimmed = without_conditions(text, spans)
    check, left = sdf_contents(trimmed, arguments.out)
    if left or any(check[kind] != counts[kind] for kind in ("cells", "IOPATH", "INTERCONNECT", "TIMINGCHECK")):
        raise GateError(f"{arguments.out}: the COND entries were not cut cleanly")
    try:
        with open(arguments.out, "w") as output:
            output.write(trimmed)
    except OSError as error:
        raise GateError(f"{arguments.out}: {error.strerror}")
    print(f"{arguments.sdf}: {counts['cells']} cells, {counts['IOPATH']} IOPATH, "
          f"{counts['COND']} COND left out, {counts['INTERCONNECT']} INTERCONNECT, "
          f"{counts['TIMINGCHECK']} TIMINGCHECK")


def command_models(arguments):
    text = read(arguments.source)
    found = TIMESCALE.findall(text)
    if not found:
        raise GateError(f"{arguments.source}: no timescale")
    if any(unit != "1ns/10ps" for unit in found):
        raise GateError(f"{arguments.source}: a timescale other than 1ns/10ps")
    try:
        with open(arguments.out, "w") as output:
            output.write(TIMESCALE.sub("`timescale 1ns/1ps", text))
    except OSError as error:
        raise GateError(f"{arguments.out}: {error.strerror}")


def command_netlist(arguments):
    count = same_netlist(arguments.flow, arguments.renamed)
    print(f"{arguments.renamed}: {count} instances, as in {arguments.flow}")


def command_figures(arguments):
    compile_notes(arguments.compile)
    failures = 0
    conversions = 0
    for sdf, log in arguments.run:
        counts, _ = sdf_contents(read(sdf), sdf)
        figures = run_figures(log, counts)
        failures += figures["failures"]
        conversions += figures["conversions"]
    return [("gate_failures", failures), ("gate_conversions", conversions)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="checks and figures of the gate-level run")
    commands = parser.add_subparsers(dest="command", required=True)
    sdf = commands.add_parser("sdf", help="copy an SDF for Icarus, without its COND entries")
    sdf.add_argument("sdf")
    sdf.add_argument("out")
    models = commands.add_parser("models", help="copy the cell models with a 1 ps precision")
    models.add_argument("source")
    models.add_argument("out")
    netlist = commands.add_parser("netlist", help="compare the renamed netlist with the flow's")
    netlist.add_argument("flow")
    netlist.add_argument("renamed")
    figures = commands.add_parser("figures", help="figures of the runs, one SDF and log a corner")
    figures.add_argument("--compile", required=True, help="Icarus compile log")
    figures.add_argument("--run", nargs=2, action="append", required=True, metavar=("SDF", "LOG"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sdf":
            command_sdf(arguments)
        elif arguments.command == "models":
            command_models(arguments)
        elif arguments.command == "netlist":
            command_netlist(arguments)
        else:
            for name, value in command_figures(arguments):
                print(f"{name} = {value}")
    except GateError as error:
        print(f"gate run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
