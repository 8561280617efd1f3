"""Subcircuit device counts and the merge of parallel instances"""

import re
from pathlib import Path


def subcircuits(paths):
    """Map each subcircuit name to its own device count and its instances."""
    table = {}
    current = None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                table[current] = [0, []]
            elif head.startswith(".ends"):
                current = None
            elif current is not None:
                if head[0] == "n":
                    table[current][0] += 1
                elif head[0] == "x":
                    names = [w for w in words[1:] if "=" not in w]
                    table[current][1].append(names[-1].lower())
    return table


def count(table, name):
    devices, children = table[name.lower()]
    return devices + sum(count(table, child) for child in children)


def device_count(corner, top):
    """Instances under top as written, before parallel instances are merged for simulation."""
    return count(subcircuits(corner.netlists()), top)


def simulated_device_count(corner, top):
    """Devices under top as the seed-free decks simulate them, after parallel instances are merged."""
    paths = re.findall(r"^\.include (\S+)$", corner.includes(), re.M)
    return count(subcircuits(paths), top)


class NetlistError(ValueError):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
PARAMETER = re.compile(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s={}']+)")
FIRST_PARAMETER = re.compile(r"[A-Za-z_][\w.]*\s*=")
NFIN = re.compile(r"(?i)(?<!\S)(nfin\s*=\s*)([^\s{}']+)")


def spice_number(text):
    """Value of a SPICE number with its scale suffix, or None for anything else."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def comment_start(line):
    """Index of an inline $ comment, which ngspice takes only after white space or at the start."""
    for index, char in enumerate(line):
        if char == "$" and (index == 0 or line[index - 1].isspace()):
            return index
    return len(line)


def device_fields(code):
    """Nodes, model and parameters of a BSIM-CMG instance line, raising on anything else."""
    first = FIRST_PARAMETER.search(code)
    words = (code[:first.start()] if first else code).split()
    if len(words) != 6:
        raise NetlistError(f"expected name, drain, gate, source, bulk and model in: {code.strip()}")
    parameters = {}
    position = first.start() if first else len(code)
    while position < len(code) and code[position:].strip():
        match = PARAMETER.match(code, position)
        if not match:
            raise NetlistError(f"cannot read the parameters at '{code[position:].strip()}' in: {code.strip()}")
        key = match.group(1).lower()
        if key in parameters:
            raise NetlistError(f"{key} is given twice in: {code.strip()}")
        parameters[key] = match.group(2)
        position = match.end()
    return [word.lower() for word in words[1:5]], words[5].lower(), parameters


def fin_count(value, code):
    """Whole fin count, or None for an expression that cannot be summed."""
    if value.startswith(("{", "'")):
        return None
    number = spice_number(value)
    if number is None or number <= 0 or number != int(number):
        raise NetlistError(f"nfin={value} is not a whole number of fins in: {code.strip()}")
    return int(number)


def same_value(value):
    number = spice_number(value)
    return float(f"{number:.12g}") if number is not None else re.sub(r"\s+", "", value.lower())


def merge_parallel(text, cells=None):
    """Netlist text with identical parallel BSIM-CMG instances of each subcircuit merged by their fins.

    Instances merge when they share drain, gate, source, bulk, model and every
    parameter but nfin, and none carries a delvtrand. The first of each group
    takes the summed nfin and the others are removed, and every other line is
    kept as it was. cells limits the merge to subcircuits of those names.
    """
    wanted = None if cells is None else {name.lower() for name in cells}
    lines = text.split("\n")

    # group physical lines into elements
    elements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and elements:
            elements[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            elements.append([index])

    # find the groups inside each subcircuit
    groups = {}
    stack = []
    for number, element in enumerate(elements):
        parts = [lines[index][:comment_start(lines[index])].rstrip("\r") for index in element]
        code = " ".join([parts[0]] + [part.strip()[1:] for part in parts[1:]])
        words = code.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            stack.append((number, words[1].lower() if len(words) > 1 else ""))
            continue
        if head.startswith(".ends"):
            if stack:
                stack.pop()
            continue
        if not stack or head[0] != "n" or (wanted is not None and stack[-1][1] not in wanted):
            continue
        nodes, model, parameters = device_fields(code)
        if "delvtrand" in parameters or "nfin" not in parameters:
            continue
        fins = fin_count(parameters.pop("nfin"), code)
        if fins is None:
            continue
        key = (stack[-1][0], tuple(nodes), model,
               tuple(sorted((name, same_value(value)) for name, value in parameters.items())))
        groups.setdefault(key, []).append((element, fins))

    # write each group's fins into its first line
    removed = set()
    for members in groups.values():
        if len(members) < 2:
            continue
        total = sum(fins for _, fins in members)
        for element, _ in members[1:]:
            removed.update(element)
        first = members[0][0]
        hits = [index for index in first if NFIN.search(lines[index][:comment_start(lines[index])])]
        if len(hits) == 1:
            index = hits[0]
            cut = comment_start(lines[index])
            lines[index] = NFIN.sub(rf"\g<1>{total}", lines[index][:cut], count=1) + lines[index][cut:]
            continue
        # Join the element when nfin and its value sit on different lines
        codes, comments = [], []
        for position, index in enumerate(first):
            line = lines[index].rstrip("\r")
            cut = comment_start(line)
            part = line[:cut].strip()
            codes.append(part[1:].strip() if position else line[:cut].rstrip())
            if line[cut:].strip():
                comments.append(line[cut:].strip())
        joined = NFIN.sub(rf"\g<1>{total}", " ".join(codes), count=1)
        ending = "\r" if lines[first[0]].endswith("\r") else ""
        lines[first[0]] = " ".join([joined] + comments) + ending
        removed.update(first[1:])

    return "\n".join(line for index, line in enumerate(lines) if index not in removed)
