#!/usr/bin/env python3
"""Place a leaf's device list (cells/NAME.cir) as an xschem schematic."""
import re
import sys
from pathlib import Path

XSCHEM_VERSION = "v {xschem version=3.4.8RC file_version=1.3}"

# SYMBOLS AND PIN OFFSETS
# Offsets are read from the kit's symbols (B 5 boxes); nodes follow the
# SPICE order of each model.
KIT = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
}
PLAIN = {
    "C": ("capa.sym", [(0, -30), (0, 30)]),
    "R": ("res.sym", [(0, -30), (0, 30)]),
}

COLUMN = 520
ROW = 160
PER_ROW = 6


class LeafError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and split off the trailing ';' reason."""
    joined = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and joined:
            body, reason = joined[-1]
            more, extra = split_reason(line[1:])
            joined[-1] = (body + " " + more, " ".join(x for x in (reason, extra) if x))
        else:
            joined.append(split_reason(line))
    return joined


def split_reason(line):
    if ";" in line:
        body, reason = line.split(";", 1)
        return body.strip(), reason.strip()
    return line.strip(), ""


def parse(text):
    name, ports, devices = None, [], []
    for body, reason in logical_lines(text):
        if not body or body.startswith("*"):
            continue
        words = body.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise LeafError("a leaf holds exactly one .subckt")
            name, ports = words[1], words[2:]
            continue
        if head == ".ends":
            continue
        if head.startswith("."):
            raise LeafError(f"unexpected control line: {body}")
        if name is None:
            raise LeafError(f"device before .subckt: {body}")
        devices.append(device(words, reason))
    if name is None:
        raise LeafError("no .subckt found")
    return name, ports, devices


def device(words, reason):
    ref = words[0]
    kind = ref[0].upper()
    if kind == "X":
        params = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1]
        nodes = plain[:-1]
        if model not in KIT:
            raise LeafError(f"{ref}: model {model} has no symbol here")
        symbol, pins = KIT[model]
        if model == "rppd":
            if len(nodes) != 3:
                raise LeafError(f"{ref}: rppd takes two ends and a body node")
            body = nodes[2]
            nodes = nodes[:2]
            params = params + [f"body={body}"]
        if len(nodes) != len(pins):
            raise LeafError(f"{ref}: {len(nodes)} nodes for {model}")
        attrs = [f"name={ref[1:] if ref[1:] else ref}", f"model={model}", "spiceprefix=X"]
        attrs += params
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            keys = {p.split("=")[0] for p in params}
            for key, default in (("ng", "1"), ("m", "1")):
                if key not in keys:
                    attrs.append(f"{key}={default}")
        return dict(ref=ref, symbol=symbol, pins=pins, nodes=nodes, attrs=attrs, reason=reason)
    if kind in PLAIN:
        if len(words) < 4:
            raise LeafError(f"{ref}: needs two nodes and a value")
        symbol, pins = PLAIN[kind]
        attrs = [f"name={ref}", f"value={words[3]}", "m=1"]
        return dict(ref=ref, symbol=symbol, pins=pins, nodes=words[1:3], attrs=attrs, reason=reason)
    raise LeafError(f"{ref}: device kind {kind} is not used in leaves")


def render(name, ports, devices, source):
    out = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: placed by tools/cir2sch.py from {source}, do not edit}} 0 -220 0 0 0.4 0.4 {{}}")

    # PORTS
    for index, port in enumerate(ports):
        x, y = -400, index * 40
        out.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={port}}}")

    # DEVICES
    for index, dev in enumerate(devices):
        x = (index % PER_ROW) * COLUMN
        y = (index // PER_ROW) * ROW
        attrs = "\n".join(dev["attrs"])
        out.append(f"C {{{dev['symbol']}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in enumerate(dev["pins"]):
            flip = 1 if dx < 0 else 0
            out.append(
                f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{index}_{pin} sig_type=std_logic lab={dev['nodes'][pin]}}}"
            )
        if dev["reason"]:
            text = dev["reason"].replace("{", "(").replace("}", ")")
            out.append(f"T {{{text}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{layer=8}}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: cir2sch.py cells/NAME.cir xschem/NAME.sch\n")
        return 2
    source = Path(argv[1])
    try:
        name, ports, devices = parse(source.read_text())
    except (LeafError, IndexError) as error:
        sys.stderr.write(f"{source}: {error}\n")
        return 1
    Path(argv[2]).write_text(render(name, ports, devices, source.name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
