#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# clkgen_shifters.py  --  the row of vddd-to-vdda level shifters in clkgen.sch
# ------------------------------------------------------------------------------
"""Type out the five level shifters of cells/clkgen.sch.

usage: clkgen_shifters.py > shifters.txt

The lines are pasted into cells/clkgen.sch between the supply-loss detectors
and the bias_ok shifter, which are drawn by hand. Rails: vddd at y=-60, vdda
at y=0, vss at y=400.
"""

# letter, input, net prefix, output names, x, reason of the output inverter;
# en and rst_int change once a wake-up, so their gates take the latch node
SHIFTERS = [
    ("K", "clk",     "clk",  ("clk_a", "clk_an"),  0,    "logic size, long for leakage"),
    ("E", "en",      "en",   (None, None),         1200, None),
    ("C", "chop",    "chop", ("chop_a", None),     2200, "logic size"),
    ("R", "run",     "run",  ("run_a", None),      3200, "logic size"),
    ("I", "rst_int", "rsti", (None, None),         4400, None),
]

# the series NMOS on vddd_ok, shared by the five input NMOS
SHARED = "I"

SERIES = "two in series still beat\nthe latch PMOS at vddd\n1.08 V, vdda 1.32 V"
PULL = "beats the latch PMOS at\nvddd 1.08 V, vdda 1.32 V"


def mos(kind, name, x, y, flip, w, l):
    return (f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 {flip} "
            f"{{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_{kind} spiceprefix=X}}")


def text(body, x, y):
    return f"T {{{body}}} {x} {y} 0 0 0.15 0.15 {{}}"


def label(net, x, y, flip=0):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l_{net}_{x}_{y} sig_type=std_logic lab={net}}}"


def wire(x1, y1, x2, y2):
    return f"N {x1} {y1} {x2} {y2} {{}}"


def inverter_wires(x, tap):
    """Wires of an inverter at column x whose gate line is split at y=tap."""
    return [
        wire(x + 20, 50, x + 20, 0), wire(x + 20, 80, x + 40, 80), wire(x + 40, 80, x + 40, 0),
        wire(x + 20, 110, x + 20, 290),
        wire(x + 20, 350, x + 20, 400), wire(x + 20, 320, x + 40, 320), wire(x + 40, 320, x + 40, 400),
        wire(x - 20, 80, x - 20, tap), wire(x - 20, tap, x - 20, 320),
    ]


def shifter(letter, source, net, outputs, x, reason):
    b, xn, xp = (f"{net}_{suffix}" for suffix in ("b", "xn", "xp"))
    out_a, out_an = outputs
    m = f"M{letter}"
    lines = []

    # input inverter on vddd
    lines += [
        f"C {{ipin.sym}} {x - 100} 200 0 0 {{name=p_{source} lab={source}}}",
        wire(x - 100, 200, x - 20, 200), wire(x - 20, 200, x + 180, 200), wire(x + 180, 200, x + 180, 220),
        wire(x - 20, 80, x - 20, 200), wire(x - 20, 200, x - 20, 320),
        wire(x + 20, 50, x + 20, -60), wire(x + 20, 80, x + 40, 80), wire(x + 40, 80, x + 40, -60),
        wire(x + 20, 110, x + 20, 290),
        wire(x + 20, 350, x + 20, 400), wire(x + 20, 320, x + 40, 320), wire(x + 40, 320, x + 40, 400),
        wire(x + 20, 270, x + 380, 270), wire(x + 380, 270, x + 380, 320),
        mos("pmos", f"{m}1", x, 80, 0, "0.3u", "0.13u"), text("input inverter\non vddd", x + 45, 20),
        mos("nmos", f"{m}2", x, 320, 0, "0.15u", "0.13u"), text("input inverter\non vddd", x + 45, 330),
    ]

    # latch pull-downs
    lines += [
        wire(x + 220, 110, x + 220, 190), wire(x + 220, 250, x + 220, 290),
        wire(x + 220, 220, x + 240, 220), wire(x + 240, 220, x + 240, 400),
        wire(x + 420, 110, x + 420, 290), wire(x + 420, 350, x + 420, 400),
        wire(x + 420, 320, x + 440, 320), wire(x + 440, 320, x + 440, 400),
        wire(x + 580, 290, x + 580, 260), wire(x + 580, 260, x + 420, 260), wire(x + 580, 350, x + 580, 400),
        wire(x + 580, 320, x + 600, 320), wire(x + 600, 320, x + 600, 400),
        mos("nmos", f"{m}3", x + 200, 220, 0, "0.6u", "0.13u"), text(SERIES, x + 250, 180),
        label("shift_src", x + 220, 290, 1),
        mos("nmos", f"{m}4", x + 400, 320, 0, "0.6u", "0.13u"), text(PULL, x + 300, 460),
        mos("nmos", f"{m}5", x + 560, 320, 0, "0.15u", "0.13u"),
        text("forces the low state\nwithout vddd", x + 520, 410),
        label("dlost", x + 540, 320),
    ]

    if letter == SHARED:
        lines += [
            wire(x + 220, 350, x + 220, 400), wire(x + 220, 320, x + 240, 320),
            mos("nmos", f"{m}3S", x + 200, 320, 0, "1.2u", "0.13u"),
            text("shared by the five shifters,\nno input moves a latch\nwhile vddd is missing", x + 60, 410),
            label("vddd_ok", x + 180, 320),
        ]

    # cross-coupled loads
    lines += [
        wire(x + 220, 50, x + 220, 0), wire(x + 220, 80, x + 240, 80), wire(x + 240, 80, x + 240, 0),
        wire(x + 420, 50, x + 420, 0), wire(x + 420, 80, x + 400, 80), wire(x + 400, 80, x + 400, 0),
        wire(x + 180, 80, x + 180, 150), wire(x + 180, 150, x + 420, 150),
        wire(x + 460, 80, x + 460, 130), wire(x + 460, 130, x + 220, 130),
        mos("pmos", f"{m}6", x + 200, 80, 0, "0.15u", "0.5u"),
        mos("pmos", f"{m}7", x + 440, 80, 1, "0.15u", "0.5u"),
        text("weak latch loads", x + 260, 20),
    ]

    # output inverters
    if out_a:
        lines += inverter_wires(x + 700, 170)
        lines += [
            wire(x + 220, 170, x + 680, 170), wire(x + 720, 200, x + 800, 200), label(out_a, x + 800, 200, 1),
            mos("pmos", f"{m}8", x + 700, 80, 0, "0.3u", "0.2u"), text(reason, x + 745, 20),
            mos("nmos", f"{m}9", x + 700, 320, 0, "0.15u", "0.2u"), text(reason, x + 745, 330),
        ]
    if out_an:
        lines += inverter_wires(x + 900, 240)
        lines += [
            wire(x + 420, 240, x + 880, 240), wire(x + 920, 200, x + 1000, 200),
            label(out_an, x + 1000, 200, 1),
            mos("pmos", f"{m}10", x + 900, 80, 0, "0.3u", "0.2u"), text("logic size", x + 945, 40),
            mos("nmos", f"{m}11", x + 900, 320, 0, "0.15u", "0.2u"), text("logic size", x + 945, 350),
        ]

    # names of the inner nets
    for name, (px, py) in ((b, (20, 150)), (xn, (220, 160)), (xp, (420, 200))):
        lines.append(f"C {{lab_wire.sym}} {x + px} {py} 0 0 {{name=l_{name} sig_type=std_logic lab={name}}}")

    lines.append(text(f"{source} shifter", x - 80, -120))
    return lines


def main():
    for entry in SHIFTERS:
        print("\n".join(shifter(*entry)))


if __name__ == "__main__":
    main()
