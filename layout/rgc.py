# rgc core layout
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYER = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), tgo=(44, 0),
             m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0),
             m4=(50, 0), via4=(66, 0), m5=(67, 0), topvia1=(125, 0), topmetal1=(126, 0))
PIN = dict(m2=(10, 2), m3=(30, 2))
TRACK = 0.28
TRUNK = 0.3

# Columns outside the widest row, on the left (the right side mirrors them)
ROW_HALF = 31.2
X_AVSS = ROW_HALF + 1.5
X_AVDD = ROW_HALF + 2.7
X_IN = ROW_HALF + 3.9
X_GATE = ROW_HALF + 5.1
X_Y = ROW_HALF + 6.3
X_PORT = ROW_HALF + 7.5
X_RES = ROW_HALF + 12.0
X_RES_LOAD = ROW_HALF + 17.0
X_AVSS_OUT = ROW_HALF + 20.0
X_AVDD_OUT = ROW_HALF + 21.2

# booster capacitors, 26 um wide, 1.5 pF each
CAP_L = 39.4


class Core:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("rgc")
        self.trunk_points = {}

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*LAYER[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, y, x1, x2, layer="m2", width=TRACK):
        self.rect(layer, min(x1, x2) - 0.2, y - width / 2, max(x1, x2) + 0.2, y + width / 2)

    def vline(self, x, y1, y2, layer="m3", width=TRUNK):
        self.rect(layer, x - width / 2, min(y1, y2) - 0.2, x + width / 2, max(y1, y2) + 0.2)

    def cut(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, layer, x, y, size=0.4):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, top="m3"):
        """Via from a first-metal pad up to the given metal, with landing pads"""
        order = ["m1", "m2", "m3", "m4"]
        for lower, upper in zip(order, order[1:order.index(top) + 1]):
            self.cut({"m1": "via1", "m2": "via2", "m3": "via3"}[lower], x, y)
            self.pad(upper, x, y)

    def place(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def label(self, name, layer, x, y):
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(pya.DText(name, x, y))
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(
            pya.DBox(x - 0.14, y - 0.14, x + 0.14, y + 0.14))

    def connect(self, net, x, y):
        """Drop a second via from a horizontal track onto the net's vertical trunk"""
        self.cut("via2", x, y)
        self.trunk_points.setdefault((net, x), []).append(y)

    def trunks(self):
        for (net, x), ys in self.trunk_points.items():
            self.vline(x, min(ys), max(ys), width=0.6 if net in ("AVSS", "AVDD") else TRUNK)

    def tap(self, kind, x1, x2, y, rail_x):
        """Tap strip one micron high from x1 to x2, tied to its rail trunks on both sides"""
        self.place(kind, {"w": "1u", "l": f"{x2 - x1:.2f}u"}, x2, y, rotation=90)
        self.rect("m1", -rail_x - 0.3, y + 0.2, rail_x + 0.3, y + 0.8)
        for side in (-1, 1):
            self.cut("via1", side * rail_x, y + 0.5)
            self.pad("m2", side * rail_x, y + 0.5)
            self.connect("AVSS" if kind == "ptap1" else "AVDD", side * rail_x, y + 0.5)

    def row(self, kind, w, l, pitch, pattern, nets, y, tracks, gate_side, outer_source=True):
        """Place single-finger units in a row centred on x = 0 and wire them onto tracks.

        Each unit's left and right strips carry source and drain. Adjacent units face
        each other with the same terminal, and the end units face the dummies with
        the outer one, so that both devices see the same neighbours. Tracks run over
        the active area; gate buses run one micron above and below it.
        """
        width = l + 0.68
        x0 = -pitch * len(pattern) / 2 + (pitch - width) / 2
        count = len(tracks)
        # keep the tracks on a 10 nm grid
        step = math.floor(min(1.0, w / count) * 100) / 100
        track_y = {net: y + w / 2 + (k - (count - 1) / 2) * step for k, net in enumerate(tracks)}
        bus_y = {"top": y + w + 1.0, "bottom": y - 1.0}
        spans = {}
        for index, letter in enumerate(pattern):
            x = x0 + index * pitch
            self.place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
            left, right, gate = x + 0.15, x + width - 0.15, x + width / 2
            for strip in (left, right):
                self.rect("m1", strip - 0.15, y, strip + 0.15, y + w)
            side = gate_side.get(letter, "top")
            head = (y + w, y + w + 0.52) if side == "top" else (y - 0.52, y)
            self.rect("poly", x + 0.34, head[0], x + 0.34 + l, head[1])
            contact = head[0] + 0.34 if side == "top" else head[1] - 0.34
            self.cut("cont", gate, contact, 0.16)
            if letter == "D":
                # tie the dummy's gate, source and drain to the rail taps
                for strip in (left, right):
                    self.rect("m1", strip - 0.15, y - 1.8, strip + 0.15, y)
                self.rect("m1", gate - 0.13, y + w + 0.21, gate + 0.13, y + w + 1.8)
                continue
            drain, gate_net, source = nets[letter]
            outer, inner = (source, drain) if outer_source else (drain, source)
            # neighbouring units face each other with the same terminal
            if index % 2 == 0:
                left, right = right, left
            for strip, net in ((left, outer), (right, inner)):
                self.cut("via1", strip, track_y[net])
                spans.setdefault(net, []).append(strip)
            end = bus_y[side]
            if side == "top":
                self.rect("m1", gate - 0.13, y + w + 0.21, gate + 0.13, end + 0.15)
            else:
                self.rect("m1", gate - 0.13, end - 0.15, gate + 0.13, y - 0.21)
            self.cut("via1", gate, end)
            bus = gate_net
            if track_y.get(bus, end) != end:
                bus = f"{gate_net}@{side}"
            spans.setdefault(bus, []).append(gate)
            track_y.setdefault(bus, end)
        # cover the whole row with thick oxide
        self.rect("tgo", x0 - 0.6, y - 0.85, x0 + (len(pattern) - 1) * pitch + width + 0.6, y + w + 0.85)
        if kind == "pmosHV":
            self.rect("psd", x0 - 0.2, y - 0.4, x0 + (len(pattern) - 1) * pitch + width + 0.2, y + w + 0.75)
        # run every track and bus across the whole row, so that both devices' wires are equal
        low = min(min(xs) for xs in spans.values())
        high = max(max(xs) for xs in spans.values())
        return {net: (track_y[net], low, high) for net in spans}

    def wire(self, wires, net, to=(), port=False, trunk=None):
        """Draw a row's track for one net, extended to the given x positions"""
        y, x1, x2 = wires[net]
        xs = [x1, x2] + list(to)
        self.hline(y, min(xs), max(xs))
        if trunk:
            for x in to:
                self.connect(trunk, x, y)
        if port:
            self.label(net, "m2", min(xs), y)

    def resistor(self, kind, w, l, x, y):
        """Place a poly resistor body from y to y + l centred on x; return its pad centres"""
        self.place(kind, {"w": f"{w}u", "l": f"{l}u"}, x - w / 2, y)
        offset = 0.28 if kind == "rhigh" else 0.2
        return (x, y - offset), (x, y + l + offset)

    def riser(self, x, y_pad, y_track):
        """Connect a resistor pad to a second-metal track through a third-metal riser"""
        self.stack(x, y_pad)
        self.cut("via2", x, y_track)
        self.vline(x, y_pad, y_track)


def interleave(count):
    """ABBA order for two devices of an even count of units each, with a dummy at each end"""
    if count % 2:
        raise ValueError(f"{count} units cannot be centred exactly")
    return "D" + ("ABBA" * count)[:2 * count] + "D"


def pmos_row(core, y_row, w, drains, gate, sources, drain_x, resistor, resistor_x, resistor_dy):
    """A matched PMOS pair in one row, each source degenerated by rhigh to AVDD"""
    (drain_p, drain_n), (source_p, source_n) = drains, sources
    wires = core.row("pmosHV", w, 1, 2.4, interleave(4),
                     {"A": (drain_p, gate, source_p), "B": (drain_n, gate, source_n)}, y_row,
                     [source_n, drain_n, drain_p, source_p], {"A": "top", "B": "bottom"})
    core.wire(wires, gate, [-X_PORT, X_PORT], port=True, trunk=gate)
    core.wire(wires, f"{gate}@bottom", [-X_PORT, X_PORT], trunk=gate)
    for side, drain, source in ((-1, drain_p, source_p), (1, drain_n, source_n)):
        core.wire(wires, drain, [side * drain_x], trunk=drain)
        core.wire(wires, source, [side * resistor_x])
        bottom, top = core.resistor("rhigh", *resistor, side * resistor_x, y_row + resistor_dy)
        core.riser(side * resistor_x, bottom[1], wires[source][0])
        core.stack(side * resistor_x, top[1], top="m2")
        core.hline(top[1], side * resistor_x, side * X_AVDD_OUT)
        core.connect("AVDD", side * X_AVDD_OUT, top[1])


def draw():
    core = Core()
    print("rgc: placing the tail and the rsil array")

    # place the tail, fifteen fingers
    y = 0.0
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)
    y_tail = y + 2.6
    fingers, finger_w = 15, 8.0
    x_tail = -(fingers * 1.38 + 0.3) / 2
    core.place("nmosHV", {"w": f"{fingers * finger_w}u", "l": "1u", "ng": fingers}, x_tail, y_tail)
    strips = [x_tail + 0.15 + k * 1.38 for k in range(fingers + 1)]
    for k, x in enumerate(strips):
        core.rect("m1", x - 0.15, y_tail, x + 0.15, y_tail + finger_w)
        if k % 2 == 0:
            core.rect("m1", x - 0.15, y_tail - 1.8, x + 0.15, y_tail)
        else:
            core.cut("via1", x, y_tail + finger_w / 2)
    # keep the gate bar clear of the active and the drain contacts
    bar = y_tail + finger_w + 0.44
    core.rect("poly", x_tail + 0.34, y_tail + finger_w + 0.18, strips[-1] - 0.19, y_tail + finger_w + 0.7)
    core.rect("m1", x_tail + 0.34, bar - 0.13, strips[-1] - 0.19, bar + 0.13)
    for k in range(fingers):
        gate = strips[k] + 0.69
        core.cut("cont", gate, bar, 0.16)
        if k % 2 == 0:
            core.cut("via1", gate, bar)
    core.rect("tgo", x_tail - 0.6, y_tail - 0.85, strips[-1] + 0.75, y_tail + finger_w + 0.85)
    tail_y = y_tail + finger_w / 2
    core.hline(tail_y, strips[1], strips[-1])
    core.hline(bar, -X_PORT, X_PORT)
    core.label("NT", "m2", -X_PORT, bar)
    y = y_tail + finger_w + 1.6
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)

    # interleave the rsil degeneration, eight segments each
    segments, segment_l, res_pitch = 8, 55.0, 1.9
    order = "ABBA" * (segments // 2)
    y_res = y + 1.0 + 1.5
    xs = [(k - (len(order) - 1) / 2) * res_pitch for k in range(len(order))]
    pads = [core.resistor("rsil", 1, segment_l, x, y_res) for x in xs]
    chains = {letter: [k for k, c in enumerate(order) if c == letter] for letter in "AB"}
    for letter, chain in chains.items():
        # chain the segments, first link at the bottom
        for n, (first, second) in enumerate(zip(chain, chain[1:])):
            end = 0 if n % 2 == 0 else 1
            py = pads[first][end][1]
            if second == first + 1:
                core.rect("m1", xs[first], py - 0.13, xs[second], py + 0.13)
            else:
                core.cut("via1", xs[first], py)
                core.cut("via1", xs[second], py)
                core.hline(py, xs[first], xs[second])
    a0, a_last = chains["A"][0], chains["A"][-1]
    b0, b_last = chains["B"][0], chains["B"][-1]
    top_pad = pads[0][1][1]
    tail_bus = top_pad + 0.8
    for k in (b0, a_last):
        core.rect("m1", xs[k] - 0.15, top_pad, xs[k] + 0.15, tail_bus + 0.15)
        core.cut("via1", xs[k], tail_bus)
    core.hline(tail_bus, xs[b0], xs[a_last])
    x_tail_riser = (xs[b0] + xs[a_last]) / 2
    core.cut("via2", x_tail_riser, tail_bus)
    core.cut("via2", x_tail_riser, tail_y)
    core.vline(x_tail_riser, tail_y, tail_bus)
    y = tail_bus + 1.2

    print("rgc: placing the matched rows")
    # place the rejection pair
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)
    y_row = y + 2.6
    wires = core.row("nmosHV", 12, 1, 2.4, interleave(4),
                     {"A": ("IN_P", "VC", "rs_p"), "B": ("IN_N", "VR", "rs_n")}, y_row,
                     ["rs_n", "IN_N", "IN_P", "rs_p"], {"A": "top", "B": "bottom"})
    core.wire(wires, "IN_P", [-X_IN], trunk="IN_P")
    core.wire(wires, "IN_N", [X_IN], trunk="IN_N")
    core.wire(wires, "rs_p", [xs[a0]])
    core.wire(wires, "rs_n", [xs[b_last]])
    core.riser(xs[a0], top_pad, wires["rs_p"][0])
    core.riser(xs[b_last], top_pad, wires["rs_n"][0])
    core.wire(wires, "VC", [-X_PORT], port=True)
    core.wire(wires, "VR", [X_PORT], port=True)
    y = y_row + 12 + 1.6

    # place the sinks
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)
    y_row = y + 2.6
    wires = core.row("nmosHV", 2.5, 4, 5.2, interleave(4),
                     {"A": ("IN_P", "NSK", "skp_s"), "B": ("IN_N", "NSK", "skn_s")}, y_row,
                     ["skn_s", "IN_N", "IN_P", "skp_s"], {"A": "top", "B": "bottom"})
    core.wire(wires, "IN_P", [-X_IN], trunk="IN_P")
    core.wire(wires, "IN_N", [X_IN], trunk="IN_N")
    core.wire(wires, "NSK", [-X_PORT, X_PORT], port=True, trunk="NSK")
    core.wire(wires, "NSK@bottom", [-X_PORT, X_PORT], trunk="NSK")
    for side, net in ((-1, "skp_s"), (1, "skn_s")):
        core.wire(wires, net, [side * X_RES])
        bottom, top = core.resistor("rhigh", 2, 5.23, side * X_RES, y_row - 8.0)
        core.riser(side * X_RES, top[1], wires[net][0])
        core.stack(side * X_RES, bottom[1], top="m2")
        core.hline(bottom[1], side * X_RES, side * X_AVSS_OUT)
        core.connect("AVSS", side * X_AVSS_OUT, bottom[1])
    y = y_row + 2.5 + 1.6

    # place the common-gate pair
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)
    y_row = y + 2.6
    wires = core.row("nmosHV", 16, 0.45, 2.0, interleave(4),
                     {"A": ("Y_P", "GP", "IN_P"), "B": ("Y_N", "GN", "IN_N")}, y_row,
                     ["Y_N", "IN_N", "IN_P", "Y_P"], {"A": "top", "B": "bottom"}, outer_source=False)
    for side, suffix in ((-1, "P"), (1, "N")):
        core.wire(wires, f"IN_{suffix}", [side * X_IN], trunk=f"IN_{suffix}")
        core.wire(wires, f"Y_{suffix}", [side * X_Y], trunk=f"Y_{suffix}")
        core.wire(wires, f"G{suffix}", [side * X_GATE], trunk=f"G{suffix}")
    # start both gate trunks at the same height
    core.trunk_points[("GP", -X_GATE)].append(wires["GN"][0])
    y = y_row + 16 + 1.6
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)

    # place the PMOS sources at Y and the booster loads in one well
    y += 1.0 + 3.0
    well_bottom = y - 1.2
    core.tap("ntap1", -ROW_HALF, ROW_HALF, y, X_AVDD)
    y_row = y + 2.6
    pmos_row(core, y_row, 10, ("Y_P", "Y_N"), "PY", ("syp_s", "syn_s"), X_Y, (6, 21.6), X_RES, -1.0)
    y = y_row + 10 + 1.6
    core.tap("ntap1", -ROW_HALF, ROW_HALF, y, X_AVDD)
    y_row = y + 2.6
    pmos_row(core, y_row, 4.5, ("GP", "GN"), "PBL", ("blp_s", "bln_s"), X_GATE, (2, 9.08), X_RES_LOAD, -2.0)
    y = y_row + 4.5 + 1.6
    core.tap("ntap1", -ROW_HALF, ROW_HALF, y, X_AVDD)
    well_top = y + 1.0 + 1.2
    core.rect("nwell", -ROW_HALF - 0.6, well_bottom, ROW_HALF + 0.6, well_top)

    # place the boosters
    y = well_top + 3.0
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)
    y_row = y + 2.6
    wires = core.row("nmosHV", 7.5, 1, 2.4, interleave(4),
                     {"A": ("GP", "XS_P", "VLIFT"), "B": ("GN", "XS_N", "VLIFT")}, y_row,
                     ["GN", "VLIFT", "GP"], {"A": "top", "B": "bottom"})
    core.wire(wires, "GP", [-X_GATE], trunk="GP")
    core.wire(wires, "GN", [X_GATE], trunk="GN")
    core.wire(wires, "VLIFT", [-X_PORT, X_PORT], port=True)
    core.wire(wires, "XS_P", [-X_PORT], port=True)
    core.wire(wires, "XS_N", [X_PORT], port=True)
    y = y_row + 7.5 + 1.6
    core.tap("ptap1", -ROW_HALF, ROW_HALF, y, X_AVSS)

    print("rgc: placing the booster capacitors")
    y_cap = y + 1.0 + 3.0
    for side, net in ((-1, "GP"), (1, "GN")):
        x_cap = -27.0 if side < 0 else 1.0
        core.place("cmim", {"w": "26u", "l": f"{CAP_L}u"}, x_cap, y_cap)
        # take the top plate out to the gate trunk
        edge = x_cap if side < 0 else x_cap + 26.0
        y_strap = y_cap + CAP_L / 2
        core.rect("topmetal1", edge - side * 1.0, y_strap - 0.82, side * (X_GATE + 1.0), y_strap + 0.82)
        core.cut("topvia1", side * X_GATE, y_strap, 0.42)
        core.pad("m5", side * X_GATE, y_strap, 0.8)
        core.cut("via4", side * X_GATE, y_strap)
        core.pad("m4", side * X_GATE, y_strap)
        core.cut("via3", side * X_GATE, y_strap)
        core.pad("m3", side * X_GATE, y_strap)
        core.trunk_points[(net, side * X_GATE)].append(y_strap)
        # take the bottom plate out to the ground trunk
        y_ground = y_cap + 2.0
        core.rect("m5", edge + side * 0.6, y_ground - 1.0, side * (X_AVSS + 0.4), y_ground + 1.0)
        core.cut("via4", side * X_AVSS, y_ground)
        core.pad("m4", side * X_AVSS, y_ground)
        core.cut("via3", side * X_AVSS, y_ground)
        core.trunk_points[("AVSS", side * X_AVSS)].append(y_ground)
    y_top = y_cap + CAP_L + 2.0

    print("rgc: joining the supply trunks")
    for side in (-1, 1):
        for net, x_in, x_out, y_join in (("AVSS", X_AVSS, X_AVSS_OUT, -1.5), ("AVDD", X_AVDD, X_AVDD_OUT, y_top)):
            for x in (x_in, x_out):
                core.connect(net, side * x, y_join)
        core.hline(-1.5, -X_AVSS_OUT, X_AVSS_OUT)
        core.hline(y_top, -X_AVDD_OUT, X_AVDD_OUT)
    core.trunks()

    # label the trunk ports
    for (net, x), ys in core.trunk_points.items():
        if net in ("IN_P", "IN_N", "Y_P", "Y_N") or (net, x) in (("AVSS", -X_AVSS_OUT), ("AVDD", -X_AVDD_OUT)):
            core.label(net, "m3", x, (min(ys) + max(ys)) / 2)
    return core


def main():
    core = draw()
    output = ROOT / "build/gds/rgc.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    core.layout.write(str(output), options)
    box = core.top.dbbox()
    print(f"rgc: wrote {output.relative_to(ROOT)}, {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
