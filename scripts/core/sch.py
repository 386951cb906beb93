"""Tiny writer for xschem schematics: every device pin gets a lab_pin."""
import os
import sys
import re

PDK_SYM = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem")
DEV_SYM = "/usr/local/share/xschem/xschem_library"
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

_pin_cache = {}


def sym_pins(sym, root=None):
    if sym in _pin_cache:
        return _pin_cache[sym]
    for base in ([root] if root else []) + [PDK_SYM, DEV_SYM]:
        path = os.path.join(base, sym)
        if os.path.exists(path):
            break
    else:
        raise FileNotFoundError(sym)
    pins = {}
    for line in open(path):
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if m:
            x = (float(m.group(1)) + float(m.group(3))) / 2
            y = (float(m.group(2)) + float(m.group(4))) / 2
            name = re.search(r"name=(\S+)", m.group(5)).group(1)
            pins[name] = (x, y)
    _pin_cache[sym] = pins
    return pins


MOS_DEFAULTS = {"nf": 1, "mult": 1, "spiceprefix": "X"}


class Sch:
    def __init__(self, root):
        self.root = root  # folder that holds own symbols (project root)
        self.lines = []
        self.port_y = 0
        self.x = 0
        self.y = 0
        self.col = 0
        self.row_height = 0
        self.label_count = 0
        self.columns = 6
        self.pitch_x = 420
        self.pitch_y = 260
        self.section_y = 0

    # PORTS
    def port(self, kind, name):
        self.lines.append(f"C {{devices/{kind}.sym}} -400 {self.port_y} 0 0 {{name=p{len(self.lines)} lab={name}}}")
        self.port_y += 30

    # LAYOUT HELPERS
    def section(self, title):
        if self.col:
            self.col = 0
            self.y += self.pitch_y
        self.y += 80
        self.lines.append(f"T {{{title}}} 0 {self.y - 60} 0 0 0.5 0.5 {{}}")

    def _place(self):
        x = self.col * self.pitch_x
        y = self.y
        self.col += 1
        if self.col >= self.columns:
            self.col = 0
            self.y += self.pitch_y
        return x, y + 60

    def _labels(self, sym, x, y, pins, root=None):
        geometry = sym_pins(sym, root)
        for pin, net in pins.items():
            px, py = geometry[pin]
            flip = 1 if px > 0 else 0
            self.label_count += 1
            self.lines.append(
                f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {flip} {{name=l{self.label_count} sig_type=std_logic lab={net}}}")
        missing = set(geometry) - set(pins)
        if missing:
            raise ValueError(f"{sym}: unconnected pins {missing}")

    def _note(self, x, y, note):
        if note:
            self.lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")

    # DEVICES
    def mos(self, model, name, d, g, s, b, w, l, note, **extra):
        sym = f"sky130_fd_pr/{model}.sym"
        props = {"name": name, "W": w, "L": l, "model": model}
        props.update(MOS_DEFAULTS)
        props.update(extra)
        x, y = self._place()
        text = " ".join(f"{k}={v}" for k, v in props.items())
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{text}}}")
        self._labels(sym, x, y, {"D": d, "G": g, "S": s, "B": b})
        self._note(x, y, note)

    def mim(self, name, top, bottom, w, l, note):
        sym = "sky130_fd_pr/cap_mim_m3_1.sym"
        x, y = self._place()
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self._labels(sym, x, y, {"c0": top, "c1": bottom})
        self._note(x, y, note)

    def res(self, name, plus, minus, body, w, l, note):
        sym = "sky130_fd_pr/res_high_po.sym"
        x, y = self._place()
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} W={w} L={l} model=res_high_po mult=1 spiceprefix=X}}")
        self._labels(sym, x, y, {"P": plus, "M": minus, "B": body})
        self._note(x, y, note)

    def wire_cap(self, name, net, value, note, ground="VSS"):
        sym = "devices/capa.sym"
        x, y = self._place()
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self._labels(sym, x, y, {"p": net, "m": ground})
        self._note(x, y, note)

    def sub(self, symfile, name, pins, note):
        x, y = self._place()
        self.lines.append(f"C {{{symfile}}} {x} {y} 0 0 {{name={name}}}")
        self._labels(symfile, x, y, pins, root=self.root)
        self._note(x, y, note)

    def text(self, body):
        self.lines.append(f"T {{{body}}} 0 {self.y + 20} 0 0 0.3 0.3 {{}}")
        self.y += 60

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEADER)
            f.write("T {Written by scripts/core/%s. Edit the script, not this file.} 0 -200 0 0 0.3 0.3 {}\n"
                    % os.path.basename(sys.argv[0]))
            for line in self.lines:
                f.write(line + "\n")


def write_symbol(path, ports):
    """Box symbol. ports: (name, dir) in subcircuit order; inputs on the left, the rest on the right."""
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    rows = max(len(left), len(right), 1)
    height = 20 * rows + 20
    width = max(200, 14 * max(len(p[0]) for p in ports) * 2 + 40)
    half = width // 2
    out = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half} -20 {half} -20 {{}}",
        f"L 4 {-half} {height - 20} {half} {height - 20} {{}}",
        f"L 4 {-half} -20 {-half} {height - 20} {{}}",
        f"L 4 {half} -20 {half} {height - 20} {{}}",
    ]
    place = {}
    for index, (pin, direction) in enumerate(left):
        place[pin] = (-half - 20, index * 20, 0)
    for index, (pin, direction) in enumerate(right):
        place[pin] = (half + 20, index * 20, 1)
    for pin, direction in ports:
        x, y, side = place[pin]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
    for pin, direction in ports:
        x, y, side = place[pin]
        if side == 0:
            out.append(f"L 4 {x} {y} {x + 20} {y} {{}}")
            out.append(f"T {{{pin}}} {x + 25} {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            out.append(f"L 4 {x - 20} {y} {x} {y} {{}}")
            out.append(f"T {{{pin}}} {x - 25} {y - 6} 0 1 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} {-half + 5} {height - 15} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} {-half + 5} -40 0 0 0.2 0.2 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
