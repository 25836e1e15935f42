#!/usr/bin/env python3
"""Wiring capacitance of one net in an extracted netlist, summed over the capacitors between it
and each other net (ground-referred capacitors count under their other terminal).

usage: coupling.py CELLS.SPICE [NET] [SUBCKT]   (defaults VB, lst_column)
"""
import sys
from collections import defaultdict

path = sys.argv[1]
net = (sys.argv[2] if len(sys.argv) > 2 else "VB").lower()
cell = (sys.argv[3] if len(sys.argv) > 3 else "lst_column").lower()

inside = False
sums = defaultdict(float)
with open(path) as text:
    for line in text:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c") and len(words) >= 4:
            a, b = words[1].lower(), words[2].lower()
            if net not in (a, b) or a == b:
                continue
            other = b if a == net else a
            sums[other] += float(words[3])

if not sums:
    sys.exit(f"coupling.py: no capacitor on {net} in {cell} of {path}")
for other, farad in sorted(sums.items(), key=lambda item: -item[1]):
    print(f"{net} {other:16s} {farad * 1e15:8.3f} fF")
print(f"{net} {'total':16s} {sum(sums.values()) * 1e15:8.3f} fF")
