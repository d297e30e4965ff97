#!/usr/bin/env python3
"""Add the estimated local wire load to every internal net of an xschem netlist."""
import re
import sys

LOCAL_LOAD = "{0.15f*cscale*wirescale}"


def add_wire_loads(text):
    out = []
    ports = []
    nets = []
    in_subckt = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            in_subckt = True
            ports = words[2:]
            nets = []
        elif words and words[0].lower() == ".ends":
            ground = "VSS" if "VSS" in ports else "0"
            for net in nets:
                out.append(f"Cwire_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} {ground} {LOCAL_LOAD}")
            in_subckt = False
        elif in_subckt and words and words[0][0].upper() in "NMXRC" and not line.startswith("*"):
            for net in device_nets(words):
                if net not in ports and net not in nets and net != "0":
                    nets.append(net)
        out.append(line)
    if in_subckt:
        raise SystemExit("wireload: .subckt without .ends")
    return "\n".join(out) + "\n"


def device_nets(words):
    kind = words[0][0].upper()
    if kind in "NM":
        return words[1:5]
    if kind in "RC":
        return words[1:3]
    nets = []
    for word in words[1:]:
        if "=" in word:
            break
        nets.append(word)
    return nets[:-1]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: wireload.py NETLIST")
    with open(sys.argv[1]) as handle:
        sys.stdout.write(add_wire_loads(handle.read()))


if __name__ == "__main__":
    main()
