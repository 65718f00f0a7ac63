#!/usr/bin/env python3
"""Netlist import into xschem

Turns one hand-sized .subckt into an xschem schematic and symbol. Each device is
placed on a grid with net labels on its pins, and the comment after its ';'
is written beside it as text. Ports take their direction from lines of the form
'*.in A B', '*.out Y' (the rest are inout).

usage: spice2sch.py CELL.spice OUTDIR
"""
import re
import sys
from pathlib import Path

# Pin offsets of the kit symbols at rotation 0
MOS_N = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
MOS_P = {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}
TWO_PIN = {"p": (0, -30), "m": (0, 30)}
RES3 = {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}

PITCH_X = 420
PITCH_Y = 200
COLUMNS = 6


def parse(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cell, ports, directions, devices, notes = None, [], {}, [], []
    for line in lines:
        stripped = line.strip()
        if not stripped:
            continue
        low = stripped.lower()
        if low.startswith("*.in ") or low.startswith("*.out "):
            kind, *names = stripped[2:].split()
            for name in names:
                directions[name] = kind.lower()
            continue
        if stripped.startswith("*"):
            if cell is not None:
                notes.append(stripped.lstrip("* ").strip())
            continue
        if low.startswith(".subckt"):
            words = stripped.split()
            cell, ports = words[1], [w for w in words[2:] if "=" not in w]
            continue
        if low.startswith(".ends") or low.startswith(".end"):
            continue
        body, _, comment = stripped.partition(";")
        devices.append((body.split(), comment.strip()))
    if cell is None:
        raise SystemExit("no .subckt found")
    return cell, ports, directions, devices, notes


def node_count(words):
    text = " ".join(words)
    if not words[0].upper().startswith("X") or "cap_mim" in text:
        return 2
    return 3 if "res_" in text else 4


def params_of(words):
    return dict(w.split("=", 1) for w in words if "=" in w)


def placed(name, kind, nodes, words):
    params = params_of(words)
    if kind == "C" and not name.upper().startswith("X"):
        value = next(w for w in words if "=" not in w)
        return "devices/capa.sym", TWO_PIN, ["p", "m"], f"name={name} value={value} m=1"
    if kind == "R" and not name.upper().startswith("X"):
        value = next(w for w in words if "=" not in w)
        return "devices/res.sym", TWO_PIN, ["P", "M"], f"name={name} value={value} m=1"
    model = next(w for w in words if "=" not in w)
    short = model.replace("sky130_fd_pr__", "")
    inst = name[1:]
    if "fet" in short:
        pins = MOS_P if short.startswith("pfet") else MOS_N
        w, l = params["W"], params["L"]
        nf = params.get("nf", "1")
        mult = params.get("mult", "1")
        attrs = (f"name={inst} W={w} L={l} nf={nf} mult={mult} "
                 "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
                 "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
                 "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
                 "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
                 "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0 "
                 f"model={short} spiceprefix=X")
        return f"sky130_fd_pr/{short}.sym", pins, ["D", "G", "S", "B"], attrs
    if short.startswith("res_xhigh_po"):
        attrs = f"name={inst} L={params['L']} model={short} spiceprefix=X mult={params.get('mult', '1')}"
        if short == "res_xhigh_po":
            attrs += f" W={params['W']}"
        return f"sky130_fd_pr/{short}.sym", RES3, ["M", "P", "B"], attrs
    if short.startswith("cap_mim"):
        attrs = (f"name={inst} model={short} W={params['W']} L={params['L']} "
                 f"MF={params.get('MF', '1')} spiceprefix=X")
        return f"sky130_fd_pr/{short}.sym", TWO_PIN, ["p", "m"], attrs
    raise SystemExit(f"{name}: no symbol known for {model}")


def schematic(cell, ports, directions, devices, notes):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{cell} (drawn from a netlist by tools/spice2sch.py)}} 0 -260 0 0 0.5 0.5 {{}}")
    for row, note in enumerate(notes):
        out.append(f"T {{{note}}} 0 {-220 + 20 * row} 0 0 0.25 0.25 {{}}")
    label = 0
    y0 = 40 + 20 * len(notes)
    for k, port in enumerate(ports):
        symbol = {"in": "ipin", "out": "opin"}.get(directions.get(port), "iopin")
        out.append(f"C {{devices/{symbol}.sym}} {-200} {y0 + 30 * k} 0 0 {{name=p{k + 1} lab={port}}}")
    for k, (words, comment) in enumerate(devices):
        name = words[0]
        kind = name[0].upper()
        count = node_count(words)
        nodes = words[1:1 + count]
        symbol, pins, order, attrs = placed(name, kind, nodes, words[1 + count:])
        x = 200 + (k % COLUMNS) * PITCH_X
        y = y0 + 120 + (k // COLUMNS) * PITCH_Y
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, node in zip(order, nodes):
            dx, dy = pins[pin]
            label += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={node}}}")
        if comment:
            out.append(f"T {{{comment}}} {x + 70} {y - 40} 0 0 0.18 0.18 {{}}")
    return "\n".join(out) + "\n"


def symbol(cell, ports, directions):
    inputs = [p for p in ports if directions.get(p) != "out"]
    outputs = [p for p in ports if directions.get(p) == "out"]
    height = 20 * max(len(inputs), len(outputs), 1) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           f"L 4 -100 -20 100 -20 {{}}", f"L 4 -100 {height - 20} 100 {height - 20} {{}}",
           f"L 4 -100 -20 -100 {height - 20} {{}}", f"L 4 100 -20 100 {height - 20} {{}}",
           f"T {{@symname}} -90 -40 0 0 0.3 0.3 {{}}", "T {@name} 100 -40 0 0 0.2 0.2 {}"]
    position = {}
    for k, port in enumerate(inputs):
        position[port] = (-120, 20 * k)
    for k, port in enumerate(outputs):
        position[port] = (120, 20 * k)
    # Pins go in port order, which sets the .subckt order
    for port in ports:
        x, y = position[port]
        direction = {"in": "in", "out": "out"}.get(directions.get(port), "inout")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        edge = -100 if x < 0 else 100
        out.append(f"L 4 {x} {y} {edge} {y} {{}}")
        tx = edge + 5 if x < 0 else edge - 5
        out.append(f"T {{{port}}} {tx} {y - 6} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    source, outdir = Path(sys.argv[1]), Path(sys.argv[2])
    cell, ports, directions, devices, notes = parse(source.read_text())
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"{cell}.sch").write_text(schematic(cell, ports, directions, devices, notes))
    (outdir / f"{cell}.sym").write_text(symbol(cell, ports, directions))
    print(f"wrote {outdir / cell}.sch and .sym ({len(devices)} devices, {len(ports)} ports)")


if __name__ == "__main__":
    main()
