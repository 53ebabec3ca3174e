# ----------------------------------------------------------------------------
# allpass.py  All-pass section drawn from the kit's PCells
# ----------------------------------------------------------------------------
#
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r layout/allpass.py -rd out=build/gds

import os
import re
import sys

import pya

OUT = globals().get("out", "build/gds")


def fail(message):
    # klayout -zz drops the text of a SystemExit and exits 0, so the message
    # is printed here and the process ends at once with status 1.
    sys.stderr.write("allpass.py: %s\n" % message)
    sys.stderr.flush()
    os._exit(1)

# ---- Schematic values --------------------------------------------------------

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1e6)


def read_subckt(path, name):
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            ports = words[2:] if inside else None
            if inside:
                found = ports
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            params = dict(w.split("=") for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices[words[0].lower()] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return found, devices


DDCC_PORTS, DDCC = read_subckt("cells/ddcc.spice", "ddcc")
ALLPASS_PORTS, ALLPASS = read_subckt("cells/allpass.spice", "allpass")
ZERO = {name: device for name, device in ALLPASS.items() if device["model"].startswith("sg13_lv")}
DEVICES = dict(DDCC, **ZERO)

# ---- Rules and pitches -------------------------------------------------------
# Values in um. Track and trunk pitches leave the wide-line spacing of every
# layer met, because no routed line here is wider than 0.3 um.

GRID = 0.005
TRACK = 0.5          # M2 tracks in a channel, M3 trunks, M4 buses
WIRE = 0.2           # M2, M3, M4 line width
STUB = 0.16          # M1 riser width
VIA = 0.19
PIECE_GAP = 0.4      # between PCell boxes in a row
GATE_SIDE = 0.6      # gate contact to the left of a piece
GROUP_GAP = 3.0      # between wells of different nets (NW.b1 1.8)
TAP_HEIGHT = 1.0     # tap strips 1 um high (NBL.a)
TAP_GAP = {"n": 0.6, "p": 0.8}
CHANNEL_MIN = {"n": 1.5, "p": 2.6}
CELL_GAP = 4.0       # between conveyor cells

# ---- Layers ------------------------------------------------------------------

layout = pya.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}.items()}
LIBRARY = "SG13_dev"
if pya.Library.library_by_name(LIBRARY) is None:
    fail("PCell library SG13_dev missing (export KLAYOUT_PATH)")


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYER[layer]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                              snap(max(x0, x1)), snap(max(y0, y1))))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via1(cell, x, y):
    square(cell, "Via1", x, y, VIA / 2)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    square(cell, "Via2", x, y, VIA / 2)


def via3(cell, x, y):
    square(cell, "Via3", x, y, VIA / 2)


def stack(cell, x, y, low, high):
    # Via stack from Metal<low> to Metal<high> (6 is TopMetal1), 0.4 um pads
    # for the 0.144 um2 minimum area of Metal2 to Metal5.
    for level in range(low, high):
        if level == 1:
            via1(cell, x, y)
        elif level <= 4:
            square(cell, "Via%d" % level, x, y, VIA / 2)
        else:
            square(cell, "TopVia1", x, y, 0.21)
            square(cell, "Metal5", x, y, 0.35)
            square(cell, "TopMetal1", x, y, 0.82)
        if 2 <= level + 1 <= 5:
            square(cell, "Metal%d" % (level + 1), x, y, 0.2)


def pcell(cell, name, params, x, y):
    variant = layout.create_cell(name, LIBRARY, params)
    if variant is None:
        fail("PCell %s %s not made" % (name, params))
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(snap(x), snap(y))))
    return variant


def shapes_of(variant, layer):
    found = set()
    for shape in variant.shapes(LAYER[layer]).each():
        if shape.is_box():
            b = shape.dbox
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(found)


# ---- Conveyor floorplan ------------------------------------------------------
# Rows from the bottom, each ending at the trunks on the right. A row holds
# groups, and each group sits on one tap strip (VSS in the substrate, or its
# well's net). A piece is (device, fingers), and ("dummy", device, fingers)
# copies that device's finger with every terminal on the tap net. A stack
# piles long-channel units upward, with M2 lines at the listed x (from the
# unit's left diffusion edge) and a tap column at its right. Tracks are the
# M2 lines of the channel above the row, from the bottom, and "" leaves a
# track free to keep signal lines apart.

SINK_LINES = {"T4": -4.2, "T3": -3.6, "T2": -3.0, "T1": -2.4, "T0": -1.8, "TB": -1.2,
              "VSS": 0.15, "X": 4.6, "Z": 5.8}
SINKS_LEFT = ["xs4", "xz4", "xz4", "xs4", "xs3", "xz3", "xsb", "xzb", "xs2", "xz2", "xs1",
              "xz4", "xs4", "xs4", "xz4", "xz3", "xs3", "xzb", "xsb"]
SINKS_RIGHT = ["xz4", "xs4", "xs4", "xz4", "xz3", "xs3", "xzb", "xsb", "xz2", "xs2", "xz1",
               "xs0", "xz0", "xs4", "xz4", "xz4", "xs4", "xs3", "xz3"]


def sink_stack(names):
    units = [(name, 1 if name in ("xs0", "xz0") else 2) for name in names]
    units = [("dummy", "xs4", 2)] + units + [("dummy", "xs4", 2)]
    return {"stack": units, "lines": SINK_LINES}


ROWS = [
    {"kind": "n",
     "tracks": ["VSS", "TB", "T0", "T1", "T2", "T3", "T4", "", "X", "", "Z", "", "YF"],
     "groups": [("VSS", [
         sink_stack(SINKS_LEFT), sink_stack(SINKS_RIGHT),
         {"stack": [("dummy", "xrsnk", 2)] + [("xrsnk", 2)] * 22 + [("dummy", "xrsnk", 2)],
          "lines": {"TB": -1.2, "VSS": 0.15, "YF": 4.9}}])]},
    {"kind": "n",
     "tracks": ["G", "", "X", "", "YF", "", "VDD", "D4", "D3", "D2", "D1", "D0", "", "D", "",
                "VSS", "VBN", "NA", "VBCN", "NB", "", "NDA"],
     "groups": [("VSS", [
         ("xfa", 2), ("xca", 1), ("xfb", 2), ("dummy", "xf0", 1), ("xrep", 22),
         ("xf4", 8), ("xf3", 4), ("xf2", 2), ("xfb0", 3), ("xf1", 2), ("xf0", 1),
         ("xfb0", 3), ("xf2", 2), ("xf3", 4), ("xf4", 8),
         ("xrep", 22), ("dummy", "xf0", 1), ("xcb", 1)])]},
    {"kind": "p",
     "tracks": ["D", "D0", "D1", "D2", "D3", "D4", "CB0", "CB1", "CB2", "CB3", "CB4"],
     "groups": [("D", [("xsw0", 1), ("xsw1", 1), ("xsw2", 1), ("xsw3", 1), ("xsw4", 2)])]},
    {"kind": "p",
     "tracks": ["G", "", "VDD", "VBP", "S1", "S2", "PA", "PB", "VBCP", "NDA", "", "D", "", "Z"],
     "groups": [("VDD", [
         ("xtail1", 4), ("xtail2", 4), ("xma", 2), ("xmb", 2), ("xpca", 8),
         ("dummy", "xzd", 1), ("xzd", 1), ("xzm", 1), ("xzm", 1), ("xzd", 1), ("dummy", "xzd", 1),
         ("xpcb", 8)])]},
    {"kind": "p",
     "tracks": ["S1", "S2", "NA", "NB", "", "Y1", "", "Y2", "", "Y3", "", "YF"],
     "groups": [("S1", [("xy1", 1), ("xy2", 1), ("xy2", 1), ("xy1", 1)]),
                ("S2", [("xy3", 1), ("xyf", 1), ("xyf", 1), ("xy3", 1)])]},
]

# M3 trunks at the right of the rows, from the left, "" for a free pitch.
# Every port has one, and so has every inner net that more than one row uses.
TRUNKS = ["Y1", "VBP", "Y2", "VBCP", "Y3", "VBN", "", "X", "", "VBCN", "", "Z", "", "TB",
          "T0", "T1", "T2", "T3", "T4", "CB0", "CB1", "CB2", "CB3", "CB4",
          "VSS", "G", "VDD", "YF", "", "D", "D0", "D1", "D2", "D3", "D4",
          "NA", "NB", "NDA", "S1", "S2"]


# ---- Zero slice floorplan ----------------------------------------------------
# The follower and sink units of the lead zero, drawn as the conveyor's X
# stage is. The sinks stand in two columns beside each other. The gate stack's
# diode ends the second column, its replica flanks the followers, and its PMOS
# feed has a row of its own.

ZERO_SINKS = [("xzs", 2)] * (int(ZERO["xzs"]["params"]["ng"]) // 2)
ZERO_DIODE = [("xzn", 2)] * (int(ZERO["xzn"]["params"]["ng"]) // 2)
ZERO_LINES = {"TB": -1.2, "VSS": 0.15, "XZ": 4.6, "ZD": 5.8}
ZERO_REPLICA = ("xzr", int(ZERO["xzr"]["params"]["ng"]) // 2)
ZERO_ROWS = [
    {"kind": "n",
     "tracks": ["VSS", "TB", "", "XZ", "", "ZD"],
     "groups": [("VSS", [
         {"stack": [("dummy", "xzs", 2)] + ZERO_SINKS[:len(ZERO_SINKS) // 2 + 1] + [("dummy", "xzs", 2)],
          "lines": ZERO_LINES},
         {"stack": [("dummy", "xzs", 2)] + ZERO_SINKS[len(ZERO_SINKS) // 2 + 1:] + ZERO_DIODE + [("dummy", "xzs", 2)],
          "lines": ZERO_LINES}])]},
    {"kind": "n",
     "tracks": ["XZ", "", "VDD", "", "ZG", "", "ZD", "", "VSS"],
     "groups": [("VSS", [("dummy", "xzf", 1), ZERO_REPLICA, ("xzf", int(ZERO["xzf"]["params"]["ng"])),
                         ZERO_REPLICA, ("dummy", "xzf", 1), ("xzc", int(ZERO["xzc"]["params"]["ng"]))])]},
    {"kind": "p",
     "tracks": ["ZG", "", "VBP", "VDD"],
     "groups": [("VDD", [("xzp", 1)])]},
]
ZERO_TRUNKS = ["XZ", "", "TB", "", "VSS", "VDD", "", "ZD", "", "ZG", "", "VBP"]
ZERO_PORTS = ["XZ", "TB", "VSS", "VDD", "VBP"]


def all_pieces(rows):
    for row in rows:
        for _, pieces in row["groups"]:
            for piece in pieces:
                for unit in (piece["stack"] if isinstance(piece, dict) else [piece]):
                    yield unit


def fingers_total(rows):
    counts = {}
    for unit in all_pieces(rows):
        if unit[0] != "dummy":
            counts[unit[0]] = counts.get(unit[0], 0) + unit[1]
    return counts


# ---- Device pieces -----------------------------------------------------------

def finger_size(name, totals):
    params = DEVICES[name]["params"]
    width, length = microns(params["w"]), microns(params["l"])
    fingers = int(params.get("ng", "1"))
    if fingers > 1 and totals[name] != fingers:
        fail("%s has ng=%d in the schematic, %d fingers placed" % (name, fingers, totals[name]))
    finger = snap(width / totals[name])
    if abs(finger * totals[name] - width) > 0.005 * width:
        fail("%s w=%gu does not split into %d fingers" % (name, width, totals[name]))
    return finger, length


def place_unit(cell, unit, tap_net, x, y, totals):
    if unit[0] == "dummy":
        _, name, fingers = unit
        nets = {"d": tap_net, "g": tap_net, "s": tap_net}
    else:
        name, fingers = unit
        d, g, s, _ = DEVICES[name]["nodes"]
        nets = {"d": d, "g": g, "s": s}
    finger, length = finger_size(name, totals)
    kind = "pmos" if "pmos" in DEVICES[name]["model"] else "nmos"
    params = {"w": "%.3fu" % (finger * fingers), "l": "%.3fu" % length, "ng": str(fingers)}
    variant = pcell(cell, kind, params, x, y)
    columns = [((c[0] + c[2]) / 2 + x, c[3] + y, nets["s"] if index % 2 == 0 else nets["d"])
               for index, c in enumerate(shapes_of(variant, "Metal1"))]
    poly = [(p[0] + x, p[2] + x, p[3] + y) for p in shapes_of(variant, "GatPoly")]
    activ_top = max(b[3] for b in shapes_of(variant, "Activ")) + y
    return variant, columns, poly, activ_top, nets["g"]


def draw_piece(cell, piece, tap_net, x, y, totals):
    # Gate bar above the fingers, reaching left to the gate contact's place,
    # and each source and drain column rising to the channel.
    x = x + GATE_SIDE
    variant, columns, poly, activ_top, gate_net = place_unit(cell, piece, tap_net, x, y, totals)
    terminals = [(net, cx, top, "m1") for cx, top, net in columns]
    bar_bottom = activ_top + 0.2
    bar_top = bar_bottom + 0.3
    for left, right, top in poly:
        box(cell, "GatPoly", left, top - 0.01, right, bar_bottom + 0.01)
    gate_x = x - 0.37
    box(cell, "GatPoly", gate_x - 0.15, bar_bottom, poly[-1][1], bar_top)
    gate = {"net": gate_net, "x": gate_x, "left": gate_x - 0.15, "right": poly[-1][1],
            "bottom": bar_bottom, "top": bar_top}
    return terminals, x + variant.dbbox().right, bar_top, gate


def gate_contact(cell, gate):
    gate_y = (gate["bottom"] + gate["top"]) / 2
    square(cell, "Cont", gate["x"], gate_y, 0.08)
    box(cell, "Metal1", gate["x"] - 0.08, gate_y - 0.13, gate["x"] + 0.08, gate_y + 0.13)
    return (gate["net"], gate["x"], gate_y + 0.13, "m1")


def draw_stack(cell, stack, tap_net, x, y, totals):
    # Units 1 um apart. Each finger gets a poly tab with a contact above its
    # left end, and one M1 stub joins the tabs to the gate's line.
    lines = stack["lines"]
    x = x - min(lines.values()) + 0.4
    spans = {}
    right = x
    unit_y = y
    for unit in stack["stack"]:
        variant, columns, poly, activ_top, gate_net = place_unit(cell, unit, tap_net, x, unit_y, totals)
        right = max(right, x + variant.dbbox().right)
        middle = (unit_y + activ_top) / 2
        gate_y = activ_top + 0.37
        for left, _, top in poly:
            box(cell, "GatPoly", left, top - 0.01, left + 0.3, activ_top + 0.55)
            square(cell, "Cont", left + 0.15, gate_y, 0.08)
            box(cell, "Metal1", left + 0.07, gate_y - 0.13, left + 0.23, gate_y + 0.13)
        gate_line = x + lines[gate_net]
        box(cell, "Metal1", min(gate_line, poly[0][0] + 0.07), gate_y - 0.13,
            max(gate_line, poly[-1][0] + 0.23), gate_y + 0.13)
        via1(cell, gate_line, gate_y)
        spans.setdefault(gate_net, []).append(gate_y)
        for cx, _, net in columns:
            if net == tap_net and cx > x + 1.0:
                box(cell, "Metal1", cx - 0.08, middle - 0.145, x + variant.dbbox().right + 0.9, middle + 0.145)
                continue
            line = x + lines[net]
            box(cell, "Metal1", min(cx, line) - 0.17, middle - 0.145, max(cx, line) + 0.17, middle + 0.145)
            via1(cell, line, middle)
            spans.setdefault(net, []).append(middle)
        unit_y = activ_top + 1.0
    top = activ_top + 0.7
    for net, ys in spans.items():
        line = x + lines[net]
        box(cell, "Metal2", line - WIRE / 2, min(ys) - 0.2, line + WIRE / 2, top + 0.4)
        via2(cell, line, top + 0.25)
    tap_x = right + 0.6
    pcell(cell, "ptap1", {"w": "1u", "l": "%.3fu" % (top - y + 0.4)}, tap_x, y - 0.4)
    terminals = [(net, x + lines[net], top + 0.25, "m3") for net in spans]
    terminals.append((tap_net, tap_x + 0.5, top - 0.5, "m1"))
    return terminals, tap_x + 1.0, top + 0.4


def draw_row(row, totals, name):
    # One row in its own cell from x = 0, with its terminals for the channel.
    kind = row["kind"]
    cell = layout.create_cell(name)
    device_y = TAP_HEIGHT + TAP_GAP[kind]
    x = 0.0
    terminals = []
    row_top = device_y
    for tap_net, pieces in row["groups"]:
        left = x
        tops = []
        stacked = False
        # Neighbours with one gate net share one bar, with a single contact
        # at the right end of the chain, which keeps the gate's wire short.
        chain = None
        for piece in pieces:
            if isinstance(piece, dict):
                found, right, top = draw_stack(cell, piece, tap_net, x, device_y, totals)
                stacked = True
                gate = None
            else:
                found, right, top, gate = draw_piece(cell, piece, tap_net, x, device_y, totals)
            if chain and gate and chain["net"] == gate["net"] and abs(chain["bottom"] - gate["bottom"]) < 1e-6:
                box(cell, "GatPoly", chain["right"], gate["bottom"], gate["left"], gate["top"])
            elif chain:
                terminals.append(gate_contact(cell, chain))
            chain = gate
            terminals += found
            tops.append(top)
            x = right + PIECE_GAP
        if chain:
            terminals.append(gate_contact(cell, chain))
        right = x - PIECE_GAP
        strip_right = right + 1.0
        tap = "ptap1" if kind == "n" else "ntap1"
        if not stacked:
            pcell(cell, tap, {"w": "%.3fu" % (strip_right - left), "l": "%.3fu" % TAP_HEIGHT}, left, 0)
            terminals.append((tap_net, right + 0.6, 0.9, "m1"))
        if kind == "p":
            box(cell, "NWell", left - 0.3, -0.3, strip_right + 0.3, max(tops) + 0.1)
        row_top = max(row_top, max(tops))
        x = strip_right + (GROUP_GAP if kind == "p" else PIECE_GAP)
    return cell, terminals, x, row_top


# ---- Block cells -------------------------------------------------------------

def draw_block(name, rows, trunks, ports, devices):
    # Rows stacked from the bottom, their channels routed to Metal3 trunks on
    # the right, and the port trunks rising to the cell's top.
    cell = layout.create_cell(name)
    totals = fingers_total(rows)
    for device in devices:
        if device not in totals:
            fail("%s is not placed" % device)
    rows_drawn = [draw_row(row, totals, "%s_row%d" % (name, index)) for index, row in enumerate(rows)]
    row_right = max(width for _, _, width, _ in rows_drawn)
    trunk_x0 = row_right + 1.0
    trunk_x = {net: trunk_x0 + index * TRACK for index, net in enumerate(trunks) if net}

    channel_tracks = []          # (net, y, x left, x right)
    y = 0.0
    for index, (row, (row_cell, terminals, width, row_top)) in enumerate(zip(rows, rows_drawn)):
        shift = row_right - width
        cell.insert(pya.DCellInstArray(row_cell.cell_index(), pya.DTrans(snap(shift), snap(y))))
        base = y + row_top + 0.5
        track_y = {net: base + 0.25 + index * TRACK for index, net in enumerate(row["tracks"]) if net}
        for net, tx, ty, layer in terminals:
            tx, ty = tx + shift, ty + y
            if net not in track_y:
                fail("net %s has no track in row %d of %s" % (net, index, name))
            if layer == "m1":
                box(cell, "Metal1", tx - STUB / 2, ty - 0.05, tx + STUB / 2, track_y[net])
                via1(cell, tx, track_y[net])
            else:
                box(cell, "Metal3", tx - WIRE / 2, ty - 0.15, tx + WIRE / 2, track_y[net] + 0.15)
                via2(cell, tx, track_y[net])
        for net in track_y:
            xs = [tx + shift for n, tx, _, _ in terminals if n == net]
            if not xs:
                fail("track %s of row %d of %s is unused" % (net, index, name))
            channel_tracks.append((net, track_y[net], min(xs), max(xs)))
        height = max(len(row["tracks"]) * TRACK + 0.5, CHANNEL_MIN[row["kind"]])
        y = base + height + 0.5

    top = y + 0.5
    spans = {}
    for net, ty, x_left, x_right in channel_tracks:
        if net in trunk_x:
            box(cell, "Metal2", x_left - 0.2, ty - WIRE / 2, trunk_x[net] + 0.2, ty + WIRE / 2)
            via2(cell, trunk_x[net], ty)
            spans.setdefault(net, []).append(ty)
        elif sum(net in r["tracks"] for r in rows) > 1:
            fail("net %s spans rows of %s and has no trunk" % (net, name))
        else:
            box(cell, "Metal2", x_left - 0.2, ty - WIRE / 2, max(x_right + 0.2, x_left + 1.0), ty + WIRE / 2)
    for net, x in trunk_x.items():
        ys = spans.get(net)
        if not ys:
            fail("trunk %s of %s meets no track" % (net, name))
        high = top if net in ports else max(ys) + 0.15
        box(cell, "Metal3", x - WIRE / 2, min(ys) - 0.15, x + WIRE / 2, high)
    port_x = {net: trunk_x[net] for net in ports}
    return cell, port_x, top, max(trunk_x.values()) + 0.5


ddcc, DDCC_PORT_X, DDCC_TOP, DDCC_WIDTH = draw_block("ddcc", ROWS, TRUNKS, DDCC_PORTS, DDCC)
zero, ZERO_PORT_X, ZERO_TOP, ZERO_WIDTH = draw_block("allpass_zero", ZERO_ROWS, ZERO_TRUNKS, ZERO_PORTS, ZERO)


# ---- Section -----------------------------------------------------------------
# ddcc2, ddcc3 and ddcc1 from the left. C1 and the zero slice sit at the left
# end, away from the squarers, which take I and Q at the right end.

ORDER = ["xddcc2", "xddcc3", "xddcc1"]
BUSES = ["VC", "", "XZ", "VDD", "", "I", "", "VBP", "Q", "", "VBCP", "J", "", "VSS", "VBN", "VBCN",
         "TB", "T0", "T1", "T2", "T3", "T4", "CB0", "CB1", "CB2", "CB3", "CB4"]

top = layout.create_cell("allpass")
bus_y = {net: DDCC_TOP + 1.5 + index * TRACK for index, net in enumerate(BUSES) if net}
bus_x = {net: [] for net in bus_y}
for index, name in enumerate(ORDER):
    offset = index * (DDCC_WIDTH + CELL_GAP)
    top.insert(pya.DCellInstArray(ddcc.cell_index(), pya.DTrans(snap(offset), 0)))
    for port, net in zip(DDCC_PORTS, ALLPASS[name]["nodes"]):
        x = offset + DDCC_PORT_X[port]
        box(top, "Metal3", x - WIRE / 2, DDCC_TOP - 0.2, x + WIRE / 2, bus_y[net] + 0.15)
        via3(top, x, bus_y[net])
        bus_x[net].append(x)

zero_offset = -ZERO_WIDTH - CELL_GAP
top.insert(pya.DCellInstArray(zero.cell_index(), pya.DTrans(snap(zero_offset), 0)))
for net, x in ZERO_PORT_X.items():
    x += zero_offset
    box(top, "Metal3", x - WIRE / 2, ZERO_TOP - 0.2, x + WIRE / 2, bus_y[net] + 0.15)
    via3(top, x, bus_y[net])
    bus_x[net].append(x)

# ---- C1 ----------------------------------------------------------------------
# The top plate reaches the VC bus through a Metal3 riser at the right of C1,
# and the bottom plate sits on the XZ bus. The zero slice stands below C1.

cap = ALLPASS["xc1"]["params"]
if ALLPASS["xc1"]["nodes"][:2] != ["VC", "XZ"] or "xr1z" in ALLPASS:
    fail("C1 is no longer wired as drawn")
terminal_x = -3.75
upper_y = bus_y["VC"] + 15.0
box(top, "Metal3", terminal_x - WIRE / 2, bus_y["VC"] - 0.2, terminal_x + WIRE / 2, upper_y + 0.2)
via3(top, terminal_x, bus_y["VC"])
stack(top, terminal_x, upper_y, 3, 6)
bus_x["VC"].append(terminal_x)

cap_width, cap_length = microns(cap["w"]), microns(cap["l"])
cap_x = terminal_x - 4.25 - cap_width - 0.6
cap_y = bus_y["VC"] - 0.3
if upper_y + 0.82 > cap_y + cap_length - 0.03:
    fail("VC riser reaches above C1")
if cap_y < ZERO_TOP + 1.0:
    fail("C1 overlaps the zero slice")
pcell(top, "cmim", {"w": cap["w"], "l": cap["l"]}, cap_x, cap_y)
box(top, "TopMetal1", cap_x + cap_width - 1.0, upper_y - 0.82, terminal_x + 0.82, upper_y + 0.82)
for step in range(3):
    square(top, "Via4", cap_x + 0.4 + step * 0.6, bus_y["XZ"], VIA / 2)
bus_x["XZ"].append(cap_x + 0.2)

# ---- Buses and port labels ---------------------------------------------------

for net in bus_y:
    xs = bus_x[net]
    if not xs:
        fail("bus %s meets nothing" % net)
    box(top, "Metal4", min(xs) - 0.2, bus_y[net] - WIRE / 2, max(max(xs) + 0.2, min(xs) + 1.0), bus_y[net] + WIRE / 2)
    if net in ALLPASS_PORTS:
        x = min(xs) + 0.1
        box(top, "Metal4.pin", x - 0.3, bus_y[net] - WIRE / 2, x + 0.3, bus_y[net] + WIRE / 2)
        top.shapes(LAYER["Metal4.text"]).insert(pya.DText(net, pya.DTrans(snap(x), snap(bus_y[net]))))
missing = [port for port in ALLPASS_PORTS if port not in bus_y]
if missing:
    fail("ports without a bus: %s" % " ".join(missing))

os.makedirs(OUT, exist_ok=True)
layout.write(os.path.join(OUT, "allpass.gds"))

# ---- Conveyor alone ----------------------------------------------------------
# The conveyor is also written alone with its ports labelled at the trunk
# tops, for its own checks. The labels go in after the section is written,
# so the section carries labels in its top cell only.

for port, x in DDCC_PORT_X.items():
    box(ddcc, "Metal3.pin", x - WIRE / 2, DDCC_TOP - 0.6, x + WIRE / 2, DDCC_TOP)
    ddcc.shapes(LAYER["Metal3.text"]).insert(pya.DText(port, pya.DTrans(snap(x), snap(DDCC_TOP - 0.3))))
options = pya.SaveLayoutOptions()
options.select_cell(ddcc.cell_index())
layout.write(os.path.join(OUT, "ddcc.gds"), options)
print("allpass.py: wrote %s, %.1f x %.1f um" % (os.path.join(OUT, "allpass.gds"),
                                                top.dbbox().width(), top.dbbox().height()))
