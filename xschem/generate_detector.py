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
    limiter_c=20e-15,          # first inverter's input; both CF lose it, so both poles sit at R (CF + Cin)
    coupling_side=60,          # 7.2 pF, 33 times the filter C
    bypass_side=60,
    # 5.4 kohm, W 0.35: with the ports unpowered outside test the coupling node falls to vss, and onto the
    # 7.2 pF coupling capacitor this brings it back to the trip point in 40 ns, well inside the lock wait
    bias_l=4.5,
    # limiter: low-Vt gain stages (they still have overdrive at ss, 1.62 V, -40 C), then standard inverters
    # A wide first stage limits harder, so the port delay depends less on the filter amplitude (x at A, 1 at B).
    gain=[(4.0, 8.0), (2.0, 4.0)],
    chain=[(2.0, 4.0), (4.5, 9.0)],   # nfet kept out of 5 to 7 um: that bin fails BSIM checks at ff, 85 C
    gain_vt=True,
    replica=(1.0, 2.0),       # the first inverter scaled down; only the ratio sets the trip point
    chain_vt=False,
    ac_coupled=[1],
    latch=[(3, 0.5, 1.0), (4, 1.0, 2.0)],
    stage_coupling_c=100e-15,
    stage_feedback_l=50,
    stage_bias="trip",        # self-bias from the stage output made the duty follow the input amplitude
    # mixer dividers to 0..0.3 V, about 1 kohm Thevenin; switches 8 um, so Rf per half is 1.2 kohm
    # (5.10 and 1.32 kohm, at a width that Magic's generator draws)
    divider_w=1.41, divider_top_l=20.9, divider_bottom_l=4.53,
    switch_w=8.0,
    dummy_w=4.0,
    rf_w=2.85, rf_l=10.0, cf=2e-12,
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
    """Inverter chain; the stages listed in ac_coupled are AC-coupled and biased through a long resistor."""
    s = SIZES
    upper = side.upper()
    stages = [(n, p, s["gain_vt"]) for n, p in s["gain"]] + [(n, p, s["chain_vt"]) for n, p in s["chain"]]
    net = inp
    for k, (n_width, p_width, low_vt) in enumerate(stages):
        stage_out = out if k == len(stages) - 1 else f"stage{side}{k + 1}"
        if k in s["ac_coupled"]:
            coupled = f"ac{side}{k + 1}"
            sheet.cap(f"CA{k + 1}{upper}", x + 200 * k - 100, 400, net, coupled, s["stage_coupling_c"])
            bias = "trip" if s["stage_bias"] == "trip" else stage_out
            sheet.res(f"RA{k + 1}{upper}", x + 200 * k, 400, bias, coupled, 0.35, s["stage_feedback_l"])
            net = coupled
        sheet.inverter(f"{k + 1}{upper}", x + 200 * k, 0, stage_out, net, n_width, p_width, low_vt=low_vt)
        net = stage_out


def trip_replica(sheet, x):
    s = SIZES
    sheet.inverter("R", x, 600, "trip", "trip", *s["replica"], low_vt=s["gain_vt"])
    sheet.cap("CBYP", x + 200, 700, "trip", "vss", side=s["bypass_side"])
    sheet.text(x - 100, 880, "trip-point replica of the first inverter at a quarter size, bypassed by 33 C")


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
        else:
            # CR high-pass, the same R and C
            # the limiter's input shunts R, so C is trimmed by it here too and both poles sit at R C
            sheet.cap(f"CF{upper}", x - 400, -300, coupled, filtered, s["filter_c"] - s["limiter_c"])
            sheet.res(f"RF{upper}", x - 200, -300, filtered, "trip", s["filter_w"], s["filter_l"])
        limiter(sheet, x, side, filtered, outputs[index])

    # weak cross-coupled pairs hold the p and n edges together, so both sides keep 50% duty
    last = len(s["gain"]) + len(s["chain"])
    for stage, n_width, p_width in s["latch"]:
        nodes = outputs if stage == last else (f"stagep{stage}", f"stagen{stage}")
        sheet.inverter(f"X{stage}P", 6000 + 200 * stage, 0, nodes[1], nodes[0], n_width, p_width)
        sheet.inverter(f"X{stage}N", 6000 + 200 * stage, 500, nodes[0], nodes[1], n_width, p_width)

    trip_replica(sheet, 0)
    return sheet


def mixer():
    s = SIZES
    sheet = Sheet()
    sheet.text(-800, -1300, "generated by xschem/generate_detector.py")
    for pin_kind, net in [("iopin", "vss"), ("ipin", "lop"), ("ipin", "lon"), ("ipin", "sigp"),
                          ("ipin", "sign"), ("opin", "out")]:
        sheet.pin(pin_kind, net)

    # dividers to the low swing that the switches pass in triode
    for k, line in enumerate(["lop", "lon", "sigp", "sign"]):
        x = 200 * k
        sheet.res(f"RT{k + 1}", x, -600, line, f"low_{line}", s["divider_w"], s["divider_top_l"])
        sheet.res(f"RD{k + 1}", x, -300, f"low_{line}", "vss", s["divider_w"], s["divider_bottom_l"])

    # two halves with the roles of the ports swapped, so gate-to-signal skew cancels
    width = s["switch_w"]
    sheet.mos("nfet_01v8", "MA1", 0, 0, "mix_a", "lop", "low_sigp", "vss", width)
    sheet.mos("nfet_01v8", "MA2", 200, 0, "mix_a", "lon", "low_sign", "vss", width)
    sheet.mos("nfet_01v8", "MB1", 400, 0, "mix_b", "sigp", "low_lop", "vss", width)
    sheet.mos("nfet_01v8", "MB2", 600, 0, "mix_b", "sign", "low_lon", "vss", width)
    # half-size dummies gated in antiphase take back the charge each switch throws onto its divider
    for k, (node, gate) in enumerate([("low_sigp", "lon"), ("low_sign", "lop"), ("low_lop", "sign"), ("low_lon", "sigp")]):
        if s["dummy_w"]:
            sheet.mos("nfet_01v8", f"MD{k + 1}", 800 + 200 * k, 0, node, gate, node, "vss", s["dummy_w"])
    sheet.res("RFA", 0, 300, "mix_a", "out", s["rf_w"], s["rf_l"])
    sheet.res("RFB", 200, 300, "mix_b", "out", s["rf_w"], s["rf_l"])
    sheet.cap("CF", 400, 300, "out", "vss", s["cf"])
    sheet.text(0, 450, "each port drives one half's gates and the other half's signal side")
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
