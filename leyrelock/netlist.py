"""Device count of a subcircuit hierarchy"""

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
    paths = [p for p in re.findall(r"\.include (\S+)", corner.includes())]
    return count(subcircuits(paths), top)
