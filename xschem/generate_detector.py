#!/usr/bin/env python3
"""Writes the phase detector schematics pd_port_a, pd_port_b and pd_mix."""
import math
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""
MIM_DENSITY = 2e-15  # F/um2, with 0.15 um of edge bias

SIZES = dict(
    # input filters: wRC = 1 at 2.44 GHz with R about 300 ohm and C 217 fF
    filter_w=5.73, filter_l=4.0,
    filter_c=217e-15,
    limiter_c=5e-15,           # first inverter's input, counted in the A filter's C
    coupling_side=60,          # 7.2 pF, 33 times the filter C
    bypass_side=60,
    bias_l=100,                # 100 kohm, W 0.35
    # limiter: low-Vt gain stages (they still have overdrive at ss, 1.62 V, -40 C), then standard inverters
    gain=[(1.0, 2.0), (1.0, 2.0)],
    chain=[(2.0, 4.0), (4.5, 9.0)],   # nfet kept out of 5 to 7 um: that bin fails BSIM checks at ff, 85 C
    chain_vt=False,
    ac_coupled=[1],
    stage_coupling_c=100e-15,
    stage_feedback_l=50,
    # B port divider, flat because Rtop Ctop = Rbot Cbot (node parasitics included)
    divider_w=0.69, divider_top_l=19, divider_bottom_l=3.73,
    divider_top_c=40e-15, divider_bottom_c=146e-15,   # about 20 fF of switch junctions adds to the bottom
    # mixer
    switch_w=8.0,
    dummy_gate_w=18.0,        # two mixer gates of 8 um, plus 10 um to null the skew at tt
    rf_w=2.85, rf_l=7.5, cf=2e-12,
)


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - 0.15, 2)


def fingers(width):
    return max(1, int(math.ceil(width / 4.0)))


class Sheet:
    def __init__(self):
        self.lines = [HEADER]
        self.labels = 0
        self.pins = 0

    def pin(self, kind, net):
        self.pins += 1
        self.lines.append(f"C {{devices/{kind}.sym}} -800 {-1200 + 40 * self.pins} 0 0 {{name=p{self.pins} lab={net}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def mos(self, model, name, x, y, drain, gate, source, body, width, length=0.15):
        nf = fingers(width)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nW={width}\nnf={nf}\nmult=1\n"
                          f"{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n}}")
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y, body, 1)

    def inverter(self, name, x, y, out, inp, n_width, p_width, low_vt=False):
        if low_vt == "n":
            self.mos("nfet_01v8_lvt", "MN" + name, x, y + 200, out, inp, "vss", "vss", n_width)
            self.mos("pfet_01v8", "MP" + name, x, y, out, inp, "vdd", "vdd", p_width)
        elif low_vt:
            self.mos("nfet_01v8_lvt", "MN" + name, x, y + 200, out, inp, "vss", "vss", n_width)
            self.mos("pfet_01v8_lvt", "MP" + name, x, y, out, inp, "vdd", "vdd", p_width, length=0.35)
        else:
            self.mos("nfet_01v8", "MN" + name, x, y + 200, out, inp, "vss", "vss", n_width)
            self.mos("pfet_01v8", "MP" + name, x, y, out, inp, "vdd", "vdd", p_width)

    def res(self, name, x, y, plus, minus, width, length):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name}\nW={width}\nL={length}\n"
                          f"model=res_high_po\nspiceprefix=X\nmult=1}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)
        self.label(x - 20, y, "vss", 0)

    def cap(self, name, x, y, top, bottom, capacitance=None, side=None):
        side = side or mim_side(capacitance)
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def limiter(sheet, x, side, inp, out):
    """Inverter chain; the stages listed in ac_coupled are AC-coupled and self-biased by a feedback resistor."""
    s = SIZES
    upper = side.upper()
    stages = [(n, p, True) for n, p in s["gain"]] + [(n, p, s["chain_vt"]) for n, p in s["chain"]]
    net = inp
    for k, (n_width, p_width, low_vt) in enumerate(stages):
        stage_out = out if k == len(stages) - 1 else f"stage{side}{k + 1}"
        if k in s["ac_coupled"]:
            coupled = f"ac{side}{k + 1}"
            sheet.cap(f"CA{k + 1}{upper}", x + 200 * k - 100, 400, net, coupled, s["stage_coupling_c"])
            sheet.res(f"RA{k + 1}{upper}", x + 200 * k, 400, stage_out, coupled, 0.35, s["stage_feedback_l"])
            net = coupled
        sheet.inverter(f"{k + 1}{upper}", x + 200 * k, 0, stage_out, net, n_width, p_width, low_vt=low_vt)
        net = stage_out


def divider(sheet, x, side, drive, out):
    s = SIZES
    upper = side.upper()
    sheet.res(f"RT{upper}", x, -300, drive, out, s["divider_w"], s["divider_top_l"])
    sheet.cap(f"CT{upper}", x + 200, -300, drive, out, s["divider_top_c"])
    sheet.res(f"RD{upper}", x + 400, -300, out, "vss", s["divider_w"], s["divider_bottom_l"])
    sheet.cap(f"CD{upper}", x + 600, -300, out, "vss", s["divider_bottom_c"])


def trip_replica(sheet, x):
    s = SIZES
    sheet.inverter("R", x, 600, "trip", "trip", *s["gain"][0], low_vt=True)
    sheet.cap("CBYP", x + 200, 700, "trip", "vss", side=s["bypass_side"])
    sheet.text(x - 100, 880, "trip-point replica of the first inverter, bypassed by 33 C")


def port(kind, outputs):
    s = SIZES
    sheet = Sheet()
    sheet.text(-800, -1300, "generated by xschem/generate_detector.py")
    for pin_kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"),
                          ("opin", outputs[0]), ("opin", outputs[1])]:
        sheet.pin(pin_kind, net)

    for index, side in enumerate("pn"):
        x = index * 3000
        upper = side.upper()
        coupled, filtered = f"cin_{side}", f"lim_{side}"
        sheet.cap(f"CC{upper}", x - 600, -300, "in" + side, coupled, side=s["coupling_side"])
        sheet.res(f"RB{upper}", x - 800, -300, coupled, "trip", 0.35, s["bias_l"])
        if kind == "a":
            # RC low-pass, the limiter's input is part of C
            sheet.res(f"RF{upper}", x - 400, -300, coupled, filtered, s["filter_w"], s["filter_l"])
            sheet.cap(f"CF{upper}", x - 200, -300, filtered, "trip", s["filter_c"] - s["limiter_c"])
            drive = outputs[index]
            limiter(sheet, x, side, filtered, drive)
            divider(sheet, x + 1000, side, drive, f"dummy_{side}")
        else:
            # CR high-pass, the same R and C
            sheet.cap(f"CF{upper}", x - 400, -300, coupled, filtered, s["filter_c"])
            sheet.res(f"RF{upper}", x - 200, -300, filtered, "trip", s["filter_w"], s["filter_l"])
            drive = f"drv_{side}"
            limiter(sheet, x, side, filtered, drive)
            divider(sheet, x + 1000, side, drive, outputs[index])
            for k in range(2):
                sheet.mos("nfet_01v8", f"MD{k + 1}{upper}", x + 1800 + 200 * k, 0, "vss", drive, "vss", "vss", s["dummy_gate_w"])
    if kind == "b":
        sheet.text(2000, -500, "divider to 0..0.35 V, compensated so the mixer sees a flat source; the A port carries the same divider and the B port the mixer gate load as dummies")

    trip_replica(sheet, 0)
    return sheet


def mixer():
    s = SIZES
    sheet = Sheet()
    sheet.text(-800, -1300, "generated by xschem/generate_detector.py")
    for pin_kind, net in [("iopin", "vss"), ("ipin", "lop"), ("ipin", "lon"), ("ipin", "sigp"),
                          ("ipin", "sign"), ("opin", "out")]:
        sheet.pin(pin_kind, net)
    width = s["switch_w"]
    sheet.mos("nfet_01v8", "MPP", 0, 0, "mixp", "lop", "sigp", "vss", width)
    sheet.mos("nfet_01v8", "MPN", 200, 0, "mixp", "lon", "sign", "vss", width)
    sheet.mos("nfet_01v8", "MNP", 400, 0, "mixn", "lon", "sigp", "vss", width)
    sheet.mos("nfet_01v8", "MNN", 600, 0, "mixn", "lop", "sign", "vss", width)
    sheet.res("RF", 0, 300, "mixp", "out", s["rf_w"], s["rf_l"])
    sheet.cap("CF", 200, 300, "out", "vss", s["cf"])
    sheet.res("RFD", 400, 300, "mixn", "dummy", s["rf_w"], s["rf_l"])
    sheet.cap("CFD", 600, 300, "dummy", "vss", s["cf"])
    sheet.text(0, 450, "dummy filter on mixn so sigp and sign see the same load")
    return sheet


def main(arguments):
    folder = "xschem"
    for argument in arguments:
        if "=" in argument:
            key, value = argument.split("=", 1)
            SIZES[key] = eval(value, {})
        else:
            folder = argument
    port("a", ("lop", "lon")).write(f"{folder}/pd_port_a.sch")
    port("b", ("sigp", "sign")).write(f"{folder}/pd_port_b.sch")
    mixer().write(f"{folder}/pd_mix.sch")


if __name__ == "__main__":
    main(sys.argv[1:])
