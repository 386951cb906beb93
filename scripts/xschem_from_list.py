"""Write an xschem schematic and symbol from a flat device list.

Usage: python3 scripts/xschem_from_list.py xschem/lists/NAME.list xschem/NAME.sch xschem/NAME.sym
"""
import sys

PR = "sky130_fd_pr/"
# pin offsets per symbol
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
    "resm": {"P": (0, -30), "M": (0, 30)},
}
MOSATTR = ("nf=1 mult=1 "
           "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
           "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
           "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


def parse(path):
    ports, devs = [], []
    for raw in open(path):
        line = raw.split("#", 1)[0].rstrip() if not raw.lstrip().startswith("M") else raw.rstrip()
        if not line.strip():
            continue
        head, _, comment = raw.partition("|")
        tok = head.split()
        comment = comment.strip()
        if tok[0] == "port":
            ports.append((tok[1], tok[2]))
        elif tok[0] == "section":
            devs.append(("section", None, {}, {}, head.split(None, 1)[1].strip()))
        elif tok[0] == "text":
            devs.append(("text", None, {}, {}, head.split(None, 1)[1].strip()))
        else:
            kind, name = tok[0], tok[1]
            rest = tok[2:]
            if kind in ("nfet", "pfet"):
                model, d, g, s, b = rest[:5]
                params = dict(p.split("=") for p in rest[5:])
                devs.append((kind, name, {"D": d, "G": g, "S": s, "B": b},
                             dict(model=model, **params), comment))
            elif kind == "mim":
                a, c = rest[:2]
                params = dict(p.split("=") for p in rest[2:])
                devs.append((kind, name, {"c0": a, "c1": c}, params, comment))
            elif kind == "resm":
                a, c = rest[:2]
                params = dict(p.split("=") for p in rest[2:])
                devs.append((kind, name, {"P": a, "M": c}, params, comment))
            elif kind == "cw":
                a, c, val = rest[:3]
                devs.append(("capa", name, {"p": a, "m": c}, {"value": val}, comment))
            elif kind == "sub":
                sym, *conn = rest
                devs.append(("sub", name, conn, {"sym": sym}, comment))
            else:
                raise SystemExit("unknown kind " + kind)
    return ports, devs


def symfile(kind, params):
    if kind in ("nfet", "pfet"):
        return PR + params["model"] + ".sym"
    return {"mim": PR + "cap_mim_m3_1.sym", "capa": "devices/capa.sym",
            "resm": PR + "res_generic_m1.sym"}[kind]


def write(path_desc, out_sch, out_sym, symdir=None):
    ports, devs = parse(path_desc)
    o = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    o.append("T {Written by scripts/xschem_from_list.py from %s. Edit the list, not this file.} -400 -1450 0 0 0.3 0.3 {}"
             % path_desc)
    y = -1200
    for i, (direction, net) in enumerate(ports):
        sym = {"in": "ipin", "out": "opin", "io": "iopin"}[direction]
        o.append("C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (sym, y + 30 * i, i + 1, net))
    col, row = 0, 0
    lab = 0
    for kind, name, pins, params, comment in devs:
        if kind == "text":
            o.append("T {%s} 0 %d 0 0 0.4 0.4 {}" % (comment, -1350 + 0))
            continue
        if kind == "section":
            if row:
                row, col = 0, col + 1
            o.append("T {%s} %d -1220 0 0 0.4 0.4 {}" % (comment, 300 * col - 40))
            continue
        x = 300 * col
        yy = -1100 + 220 * row
        if kind == "sub":
            symname = params["sym"]
            o.append("C {%s} %d %d 0 0 {name=%s}" % (symname, x, yy, name))
            pinxy = symdir[symname]
            conn = pins
            for (pn, (px, py)), net in zip(pinxy, conn):
                lab += 1
                flip = 1 if px > 0 else 0
                o.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                         % (x + px, yy + py, flip, lab, net))
        else:
            sym = symfile(kind, params)
            if kind in ("nfet", "pfet"):
                inst = name if "n" not in params else "%s[%d:0]" % (name, int(params["n"]) - 1)
                attr = "name=%s W=%s L=%s %s model=%s spiceprefix=X" % (
                    inst, params["W"], params["L"], MOSATTR, params["model"])
            elif kind == "mim":
                attr = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X" % (name, params["W"], params["L"])
            elif kind == "resm":
                attr = "name=%s W=%s L=%s model=res_generic_m1 mult=1" % (name, params["W"], params["L"])
            elif kind == "capa":
                attr = "name=%s m=1 value=%s" % (name, params["value"])
            o.append("C {%s} %d %d 0 0 {%s}" % (sym, x, yy, attr))
            for pn, net in pins.items():
                px, py = PINS[kind][pn]
                lab += 1
                flip = 1 if px > 0 or kind in ("mim", "capa", "resm") else 0
                o.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                         % (x + px, yy + py, flip, lab, net))
        if comment:
            o.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (comment, x + 60, yy + 40))
        row += 1
        if row == 10:
            row, col = 0, col + 1
    open(out_sch, "w").write("\n".join(o) + "\n")

    # symbol: inputs left, outputs and supplies right
    n = len(ports)
    h = 20 * n + 20
    s = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
         "V {}", "S {}", "E {}",
         "B 4 -100 -20 100 %d {}" % (h - 20)]
    pins_xy = []
    left = right = 0
    for direction, net in ports:
        if direction == "in":
            yp = 20 * left; left += 1
            s.append("L 4 -120 %d -100 %d {}" % (yp, yp))
            s.append("B 5 -122.5 %g -117.5 %g {name=%s dir=in}" % (yp - 2.5, yp + 2.5, net))
            s.append("T {%s} -95 %d 0 0 0.2 0.2 {}" % (net, yp - 6))
            pins_xy.append((net, (-120, yp)))
        else:
            yp = 20 * right; right += 1
            d = "out" if direction == "out" else "inout"
            s.append("L 4 100 %d 120 %d {}" % (yp, yp))
            s.append("B 5 117.5 %g 122.5 %g {name=%s dir=%s}" % (yp - 2.5, yp + 2.5, net, d))
            s.append("T {%s} 95 %d 0 1 0.2 0.2 {}" % (net, yp - 6))
            pins_xy.append((net, (120, yp)))
    s.append("T {@symname} -100 -40 0 0 0.25 0.25 {}")
    s.append("T {@name} 40 -40 0 0 0.2 0.2 {}")
    if out_sym:
        open(out_sym, "w").write("\n".join(s) + "\n")
    return pins_xy


if __name__ == "__main__":
    write(*sys.argv[1:4])
