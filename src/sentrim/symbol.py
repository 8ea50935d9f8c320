"""The xschem symbol of a netlist's subcircuit, its pins in the subcircuit's port order."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from sentrim.layout import netlist

XSCHEM_VERSION = "3.4.7"
PIN_PITCH = 20
HALF_WIDTH = 120
STUB = 20
SUPPLIES = ("VDD", "VSS")


class SymbolError(ValueError):
    """No symbol can be drawn for these ports."""


def side_of(port: str) -> str:
    if port == SUPPLIES[0]:
        return "top"
    if port == SUPPLIES[1]:
        return "bottom"
    return "left" if port.upper().startswith("TRIM") else "right"


def direction(port: str) -> str:
    if port in SUPPLIES:
        return "inout"
    return "in" if side_of(port) == "left" else "out"


def symbol_text(name: str, ports: list[str], source: str) -> str:
    if not ports or len(set(ports)) != len(ports):
        raise SymbolError(f"{name}: ports {' '.join(ports)!r} are none or repeat one")
    sides = {side: [port for port in ports if side_of(port) == side] for side in ("left", "right", "top", "bottom")}
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = PIN_PITCH * (rows + 1) // 2 + PIN_PITCH
    places = {}
    for side, sign in (("left", -1), ("right", 1)):
        top = -PIN_PITCH * (len(sides[side]) - 1) / 2
        for index, port in enumerate(sides[side]):
            places[port] = (sign * (HALF_WIDTH + STUB), top + index * PIN_PITCH, sign)
    for side, sign in (("top", -1), ("bottom", 1)):
        for port in sides[side]:
            places[port] = (0, sign * (half_height + STUB), 0)
    out = [
        f"v {{xschem version={XSCHEM_VERSION} file_version=1.2",
        f"* Written by `make design` (sentrim symbol) from {source}. Do not edit.",
        "}",
        "G {}",
        # primitive, so that xschem writes the instance line and leaves the subcircuit to the netlist
        "K {type=primitive",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}", "S {}", "E {}",
        f"L 4 {-HALF_WIDTH} {-half_height} {HALF_WIDTH} {-half_height} {{}}",
        f"L 4 {-HALF_WIDTH} {half_height} {HALF_WIDTH} {half_height} {{}}",
        f"L 4 {-HALF_WIDTH} {-half_height} {-HALF_WIDTH} {half_height} {{}}",
        f"L 4 {HALF_WIDTH} {-half_height} {HALF_WIDTH} {half_height} {{}}",
    ]
    for port in ports:
        x, y, sign = places[port]
        if sign:
            out.append(f"L 4 {x} {y:g} {sign * HALF_WIDTH} {y:g} {{}}")
        else:
            edge = half_height if y > 0 else -half_height
            out.append(f"L 4 0 {y:g} 0 {edge} {{}}")
    for port in ports:
        x, y, _ = places[port]
        out.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={port} dir={direction(port)}}}")
    for port in ports:
        x, y, sign = places[port]
        if sign < 0:
            out.append(f"T {{{port}}} {-HALF_WIDTH + 5} {y - 6:g} 0 0 0.2 0.2 {{}}")
        elif sign > 0:
            out.append(f"T {{{port}}} {HALF_WIDTH - 5} {y - 6:g} 0 1 0.2 0.2 {{}}")
        else:
            inner = -half_height + 5 if y < 0 else half_height - 17
            out.append(f"T {{{port}}} -10 {inner} 0 0 0.2 0.2 {{}}")
    out += ["T {@symname} -45 -6 0 0 0.3 0.3 {}", f"T {{@name}} {HALF_WIDTH - 20} {-half_height - 20} 0 0 0.2 0.2 {{}}"]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sentrim symbol",
                                     description="Writes the xschem symbol of the netlist's subcircuit.")
    parser.add_argument("netlist", metavar="NETLIST")
    parser.add_argument("out", metavar="OUT", help="the .sym file to write")
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    if not path.is_file():
        print(f"sentrim symbol: the netlist {path} is not a file", file=sys.stderr)
        return 2
    try:
        subckt = netlist.read(path)
        text = symbol_text(subckt.name, list(subckt.ports), args.netlist)
    except (netlist.NetlistError, SymbolError) as error:
        print(f"sentrim symbol: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
