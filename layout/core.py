# ----------------------------------------------------------------------------
# core.py  placement and wiring of shaqo_core
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r layout/core.py -rd out=build/layout/shaqo_core.gds
# with KLAYOUT_PATH at the kit's klayout folder, so that SG13_dev is loaded.

import os
import re
import sys

import klayout.db as db

NETLIST = "circuits/core.sp"
TOP     = "shaqo_core"
OUT     = globals().get("out", "build/layout/shaqo_core.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The core is drawn in two columns of rows, bottom row first: gm1 with its
# copy stage beside the capacitor array, then the follower with its copy
# stage and gm2. A row holds groups of one kind. A group is a block prefix,
# a legend of letters to devices and a pattern, one letter a finger and "d" a
# dummy. Each pattern is written out so that the matched devices of a group
# share its centroid, with a dummy at either end. Substrate and well ties are
# added in every group at most TAP_PITCH apart. A resistor row may be
# flipped, so that each resistor's inner node faces the row it serves.
#
# In a copy stage the PMOS cascodes of out_p and out_n are placed side by
# side, and the two switches of each output sit on the outer side of its
# cascodes, those of out_p to the left and those of out_n to the right in
# both MOS rows. outp_i, outn_i and the pin wires of the two outputs then
# come out about equally long.

TAP_PITCH = 12.0

COPY_NMOS = [
    ("R=n_neg O=n_outp D=n_det C=n_crs B=n_bp1", "d ODCORBOCDO d"),
    ("P=n_posn O=n_outn B=n_bp2", "d OPOBOPO d"),
    ("O=n_outp_on F=n_outp_off", "FO"),
    ("R=n_neg_c O=n_outp_c D=n_det_c C=n_crs_c P=n_posn_c Q=n_outn_c N=n_nb", "d OQDPQOCRNCOQPDQO d"),
    ("O=n_outn_on F=n_outn_off", "OF"),
]
COPY_PMOS = [
    ("R=p_pos O=p_outp D=p_det C=p_crs B=p_bn1", "d ODCORBOCDO d"),
    ("P=p_negp O=p_outn B=p_bn2", "d OPOBOPO d"),
    ("P=p_pb", "P"),
    ("R=p_pos_c", "RR"),
    ("O=p_outp_on F=p_outp_off", "FOO"),
    ("O=p_outp_c", "OOOOOOOO"),
    ("O=p_outn_c", "OOOOOOOO"),
    ("O=p_outn_on F=p_outn_off", "OOF"),
    ("D=p_det_c", "DDDD"),
    ("C=p_crs_c", "CCCC"),
    ("N=p_negp_c", "NNNN"),
]
COPY_RES = [
    ("A=rp_pos B=rn_neg E=rn_nb F=rp_pb", "ABEF"),
    ("A=rp_outpa B=rp_outpb C=rp_outpc D=rp_outpd E=rn_outpa F=rn_outpb G=rn_outpc H=rn_outpd", "ABCDEFGH"),
    ("A=rp_deta B=rp_detb C=rn_deta D=rn_detb E=rp_crsa F=rp_crsb G=rn_crsa H=rn_crsb", "ABCDEFGH"),
    ("A=rn_posna B=rn_posnb C=rp_negpa D=rp_negpb", "ABCD"),
    ("A=rp_outna B=rp_outnb C=rp_outnc D=rp_outnd E=rn_outna F=rn_outnb G=rn_outnc H=rn_outnd", "ABCDEFGH"),
    ("A=rp_bn1a B=rp_bn1b C=rp_bn2a D=rp_bn2b E=rn_bp1a F=rn_bp1b G=rn_bp2a H=rn_bp2b", "ABCDEFGH"),
]

# The servos of a copy stage take rows of their own beside the stage's rows.
# Each divider's diodes sit in the well of their source, so the pairs of the
# four sense nodes, of the middle of vdd and of the two integrators are
# groups apart.
SERVO_NMOS = [
    ("A=n_outp_t R=n_trim_r B=n_outn_t", "d ARB d"),
    ("F=n_feed_t G=n_feed_r N=n_feed_n", "d FGN d"),
    ("S=n_trim_rst T=n_feed_rst", "ST"),
    ("L=servo_cm.n_load O=servo_cm.n_out", "LO"),
    ("L=servo_dm.n_load O=servo_dm.n_out", "LO"),
]
SERVO_PMOS_SUPPLY = [
    ("T=p_trim_r F=p_feed G=p_feed_r N=p_feed_n C=servo_cm.p_tail D=servo_dm.p_tail", "d TFGNCD d"),
    ("A=servo_cm.p_mta B=servo_cm.p_mtb", "AB"),
    ("A=servo_cm.p_mba B=servo_cm.p_mbb", "AB"),
    ("S=servo_dm.p_psw F=servo_dm.p_fp", "SFS"),
    ("S=servo_dm.p_nsw F=servo_dm.p_fn", "SFS"),
]
SERVO_PMOS_SENSE = [
    ("C=servo_cm.p_pt D=servo_dm.p_pt", "CD"),
    ("C=servo_cm.p_nt D=servo_dm.p_nt", "CD"),
    ("P=servo_cm.p_pb N=servo_cm.p_nb", "PN"),
    ("P=servo_dm.p_pb", "P"),
    ("N=servo_dm.p_nb", "N"),
    ("S=servo_cm.p_msw", "SS"),
    ("S=servo_cm.p_ssw", "SS"),
]
SERVO_PMOS_PAIRS = [
    ("I=servo_cm.p_in R=servo_cm.p_ref", "d IRRIIRRIIR d"),
    ("I=servo_dm.p_in R=servo_dm.p_ref", "d IRRIIRRIIR d"),
]
SERVO_RES = [
    ("A=rp_trima B=rp_trimb C=rn_trima D=rn_trimb E=rn_feeda F=rn_feedb G=rn_feedra H=rn_feedrb", "ABCDEFGH"),
    ("A=rn_feedna B=rn_feednb", "AB"),
]


def copy_groups(prefix, groups):
    return [(prefix, legend, pattern) for legend, pattern in groups]


IB2 = "TPNBTPNBTPNBTPNBTPNBTPNBRTPNRTPNA"
COLUMNS = [
    [
        ("nmos", [
            ("gm1.", "D=ndio1 O=noutp E=ndio2 Q=noutn F=nfpos G=nfneg", "d OQFDGEQOOQEGDFQO d"),
            ("gm1.", "A=ncas1 B=ncas2 P=ncasp N=ncasn C=ncpos G=ncneg", "d PNACPNBGGBNPCANP d"),
            ("gm1.", "L=n_lag", "LLL"),
        ]),
        ("pmos", [
            ("gm1.", "A=m1 B=m2", "d ABBA d"),
            ("gm1.", "P=pcasp", "PPPP"),
            ("gm1.", "N=pcasn", "NNNN"),
            ("gm1.", "G=pcneg", "GGGG"),
            ("gm1.", "L=p_lag", "LLL"),
        ]),
        ("pmos", [
            ("gm1.", "R=pref T=ptail P=psrcp N=psrcn A=pspos B=psneg", "d " + IB2 + " BA " + IB2[::-1] + " d"),
        ]),
        ("pmos", copy_groups("gm1.copy.", COPY_PMOS)),
        ("res flipped", copy_groups("gm1.copy.", COPY_RES + SERVO_RES)),
        ("nmos", copy_groups("gm1.copy.", COPY_NMOS)),
        ("nmos", copy_groups("gm1.copy.", SERVO_NMOS)),
        ("pmos", copy_groups("gm1.copy.", SERVO_PMOS_SUPPLY)),
        ("pmos", copy_groups("gm1.copy.", SERVO_PMOS_SENSE)),
        ("pmos", copy_groups("gm1.copy.", SERVO_PMOS_PAIRS)),
    ],
    [
        ("nmos", copy_groups("fol.copy.stage.", COPY_NMOS)),
        ("res", copy_groups("fol.copy.stage.", COPY_RES + SERVO_RES) + [
            ("fol.", "C=rn_crn Z=rn_zcn Y=rn_z2n P=rp_crp Q=rp_zcp X=rp_z2p", "ZCYQPX"),
            ("fol.", "A=rn_nbca B=rn_nbcb C=rn_cbsa D=rn_cbsb E=rp_pbca F=rp_pbcb", "ABCDEF"),
        ]),
        ("pmos", copy_groups("fol.copy.stage.", COPY_PMOS)),
        ("nmos", copy_groups("fol.copy.stage.", SERVO_NMOS)),
        ("pmos", copy_groups("fol.copy.stage.", SERVO_PMOS_SUPPLY)),
        ("pmos", copy_groups("fol.copy.stage.", SERVO_PMOS_SENSE)),
        ("pmos", copy_groups("fol.copy.stage.", SERVO_PMOS_PAIRS)),
        ("pmos", [
            ("fol.", "R=p_top_ref C=p_top_cr Z=p_top_z1 A=p_top_qa B=p_top_qb X=p_top_bal", "d ACZRABXRZCA d"),
            ("fol.", "R=p_top_rcas", "RR"),
            ("fol.", "C=p_top_cr_c", "CC"),
            ("fol.", "Z=p_top_z1_c", "ZZ"),
            ("fol.", "A=p_top_qa_c", "AAA"),
            ("fol.", "B=p_top_qb_c", "B"),
            ("fol.", "X=p_top_bal_c", "X"),
            ("fol.", "I=p_bal_in O=p_bal_out", "IOOI"),
            ("fol.", "C=p_crp Z=p_zcp Y=p_z2p", "d ZYCCYZ d"),
            ("fol.", "C=p_crp_c", "C"),
            ("fol.", "Z=p_zcp_c", "Z"),
            ("fol.", "Y=p_z2p_c", "Y"),
            ("fol.", "P=p_pbc", "P"),
            ("fol.", "M=p_m2", "M"),
            ("fol.", "M=p_m4", "M"),
        ]),
        ("nmos", [
            ("fol.", "A=n_m1 T=n_m3", "d TAAT d"),
            ("fol.", "R=n_bot_ref C=n_bot_cr Z=n_bot_z1 A=n_bot_qa B=n_bot_qb X=n_bot_bal", "d ACZRABXRZCA d"),
            ("fol.", "I=n_bal_in O=n_bal_out N=n_bal_nd P=n_bal_pd", "d IONP d"),
            ("fol.", "R=n_bot_rcas C=n_bot_cr_c Z=n_bot_z1_c A=n_bot_qa_c B=n_bot_qb_c", "ACZRABRZCA"),
            ("fol.", "C=n_crn Z=n_zcn Y=n_z2n", "d ZCY d"),
            ("fol.", "C=n_crn_c Z=n_zcn_c Y=n_z2n_c N=n_nbc K=n_cb_sink", "ZCYNK"),
            ("fol.", "R=n_sink_ref S=n_sink", "d RSSRRSSR d"),
        ]),
        ("pmos", [
            ("fol.", "R=p_ib_ref F=p_ib_feed S=p_ib_sink C=p_cb_feed", "d RFSFSRCSFSFR d"),
            ("fol.", "C=p_ib_sink_c", "CC"),
            ("gm2.", "A=m1 B=m2", "d ABBA d"),
            ("gm2.", "P=pcasp", "PPPP"),
            ("gm2.", "R=pref T=ptail P=psrcp", "d TPTPTPTPRTPTPTPTPR RPTPTPTPTRPTPTPTPT d"),
        ]),
        ("nmos", [
            ("gm2.", "D=ndio1 O=noutp E=ndio2", "d ODOEEODO d"),
            ("gm2.", "A=ncas1 B=ncas2 P=ncasp", "d PPABBAPP d"),
        ]),
    ],
]
COLUMN_GAP = 12.0

# Capacitor array, top row first: 1 = C1, 2 = C2, 3 = C3, d = dummy. C1 and
# C3 sit on the diagonals about the centre of the twelve units, and C2 fills
# the rest, so all three share the centroid.
CAP_ARRAY = [
    "dddddd",
    "d2132d",
    "d2222d",
    "d2312d",
    "dddddd",
]
CAP_UNITS = {"1": "c1", "2": "c2", "3": "c3"}
CAP_PITCH = 25.0

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def fail(message):
    # KLayout turns sys.exit(text) into exit code 0, so the message is
    # printed here and the code given as a number
    print(f"core.py: {message}", file=sys.stderr)
    raise SystemExit(1)


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    found = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not found:
        fail(f"can't read the value {text}")
    return float(found.group(1)) * UNITS.get(found.group(2), 1.0)


def read_subckts(path, subckts):
    lines = []
    for raw in open(path):
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".include":
            read_subckts(os.path.join(os.path.dirname(path), words[1]), subckts)
        elif key == ".subckt":
            current = words[1]
            subckts[current] = (words[2:], [])
        elif key == ".ends":
            current = None
        elif current:
            subckts[current][1].append(words)
    return subckts


def flatten(subckts, name, prefix, nets, devices):
    ports, body = subckts[name]
    local = dict(zip(ports, nets))
    for words in body:
        instance = prefix + words[0][1:].lower()
        params = dict(word.split("=") for word in words if "=" in word)
        terms = [word for word in words[1:] if "=" not in word]
        model, pins = terms[-1], [local.get(net, prefix + net) for net in terms[:-1]]
        if model in subckts:
            flatten(subckts, model, instance + ".", pins, devices)
        elif model != "cparasitic":
            devices[instance] = {"model": model, "pins": pins,
                                 **{key: number(value) * 1e6 for key, value in params.items()
                                    if key in ("w", "l")},
                                 "ng": int(params.get("ng", "1"))}
    return devices


SUBCKTS = read_subckts(NETLIST, {})
PORTS = SUBCKTS[TOP][0]
DEVICES = flatten(SUBCKTS, TOP, "", PORTS, {})

# ----------------------------------------------------------------------------
# Layout and kit cells
# ----------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell(TOP)
LAYERS = {name: layout.layer(*pair) for name, pair in LAYER.items()}
kit_cells = {}


def kit_cell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in kit_cells:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail(f"the kit has no PCell {name}")
        kit_cells[key] = cell
    return kit_cells[key]


def um(value):
    return f"{round(value, 3):g}u"


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYERS[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(LAYERS[layer])
    while not iterator.at_end():
        found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    return found


# ----------------------------------------------------------------------------
# Tiles
# ----------------------------------------------------------------------------
# Every terminal is a Via1 on a pad of Metal1 and leaves on a vertical Metal2
# stub, up to the channel over its row (drains, sources, ties, resistor tops)
# or down to the channel under it (gates, resistor bottoms). The gate is
# contacted on a poly head under the channel, 0.32 um clear of Activ.

PAD, CUT = 0.31, 0.19
GAP_MOS, GAP_TAP, GAP_RES, GAP_WELL, GAP_GROUP = 0.6, 0.8, 1.2, 4.0, 2.0


class Row:
    def __init__(self, number, kind):
        self.cell = layout.create_cell(f"row{number}")
        self.kind, self.height, self.width = kind, 0.0, 0.0
        self.terminals = []          # (side, x, y, net), in the row's own frame

    def terminal(self, side, x, y, net):
        box(self.cell, "Metal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        via(self.cell, "Via1", x, y, CUT)
        self.terminals.append((side, x, y, net))

    def mos(self, x, width, length, drain, gate, source):
        cell = kit_cell("nmosHV" if self.kind == "nmos" else "pmosHV", w=um(width), l=um(length), ng="1")
        place(self.cell, cell, x, 0)
        strips = sorted(shapes_of(cell, "Metal1"), key=lambda shape: shape.left)
        for strip, net in zip(strips, (source, drain)):
            middle = x + strip.center().x
            box(self.cell, "Metal1", middle - 0.08, width - 0.1, middle + 0.08, width + 0.45)
            self.terminal("up", middle, width + 0.45, net)
        poly = shapes_of(cell, "GatPoly")[0]
        gate_x = x + poly.center().x
        box(self.cell, "GatPoly", x + poly.left, -0.56, x + poly.right, -0.1)
        via(self.cell, "Cont", gate_x, -0.40, 0.16)
        self.terminal("down", gate_x, -0.40, gate)
        return x + max(shape.right for shape in shapes_of(cell, "Activ"))

    def tap(self, x, net):
        cell = kit_cell("ptap1" if self.kind == "nmos" else "ntap1", w="1u", l=um(self.height))
        place(self.cell, cell, x, 0)
        self.terminal("up", x + 0.5, self.height - 0.3, net)
        return x + 1.0

    def resistor(self, x, width, length, bottom, upper):
        cell = kit_cell("rppd", w=um(width), l=um(length), b="0", ps="0.18u")
        place(self.cell, cell, x, 0)
        self.terminal("down", x + width / 2, -0.28, bottom)
        self.terminal("up", x + width / 2, length + 0.28, upper)
        return x + width


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

fingers_drawn = {}


def finger_width(device):
    return round(device["w"] / device["ng"] / 0.005) * 0.005


def groups_of(entries):
    groups = []
    for prefix, legend_text, pattern in entries:
        legend = {letter: prefix + name for letter, name in
                  (pair.split("=") for pair in legend_text.split())}
        letters = [letter for letter in pattern if letter != " "]
        for letter in letters:
            if letter != "d" and legend.get(letter) not in DEVICES:
                fail(f"{prefix}{letter} of the pattern {pattern} names no device of {NETLIST}")
        groups.append((legend, letters))
    return groups


def count(name):
    fingers_drawn[name] = fingers_drawn.get(name, 0) + 1
    return DEVICES[name]


def draw_row(number, kind, entries):
    kind, *flags = kind.split()
    row = Row(number, kind)
    groups = groups_of(entries)
    named = [DEVICES[legend[letter]] for legend, letters in groups for letter in letters if letter != "d"]
    row.height = max(device["l"] if kind == "res" else finger_width(device) for device in named)
    x = 0.0
    for legend, letters in groups:
        if kind == "res":
            for letter in letters:
                device = count(legend[letter])
                bottom, upper = device["pins"][:2]
                if "flipped" in flags:
                    bottom, upper = upper, bottom
                x = row.resistor(x, device["w"], device["l"], bottom, upper) + GAP_RES
            continue
        first = DEVICES[legend[next(letter for letter in letters if letter != "d")]]
        bulk = first["pins"][3]
        tie = "vss" if kind == "nmos" else bulk
        start = x
        x = row.tap(x, tie) + GAP_TAP
        runs, run_start, since_tap = [], x, 0.0
        for letter in letters:
            if letter == "d":
                device, (drain, gate, source) = first, (tie, tie, tie)
            else:
                device = count(legend[letter])
                drain, gate, source = device["pins"][:3]
                if device["pins"][3] != bulk:
                    fail(f"{legend[letter]} has another bulk than the rest of its group")
            if since_tap > TAP_PITCH:
                runs.append((run_start, x - GAP_MOS))
                x = row.tap(x - GAP_MOS + GAP_TAP, tie) + GAP_TAP
                run_start, since_tap = x, 0.0
            left = x
            x = row.mos(x, finger_width(device), device["l"], drain, gate, source) + GAP_MOS
            since_tap += x - left
        runs.append((run_start, x - GAP_MOS))

        # a short group keeps its one tie, so its well stays small
        if x - start > TAP_PITCH:
            x = row.tap(x - GAP_MOS + GAP_TAP, tie)
        else:
            x -= GAP_MOS

        # implant and wells of the group
        box(row.cell, "ThickGateOx", start - 0.5, -0.9, x + 0.5, row.height + 0.9)
        if kind == "pmos":
            for run_x0, run_x1 in runs:
                box(row.cell, "pSD", run_x0 - 0.18, -0.75, run_x1 + 0.18, row.height + 0.4)
            box(row.cell, "NWell", start - 0.7, -0.7, x + 0.7, row.height + 0.7)
        x += GAP_WELL if kind == "pmos" else GAP_GROUP
    row.width = x
    return row


ROW_CELLS, ROW_COLUMN = [], []
for column, rows in enumerate(COLUMNS):
    for kind, entries in rows:
        ROW_CELLS.append(draw_row(len(ROW_CELLS), kind, entries))
        ROW_COLUMN.append(column)

for name, device in DEVICES.items():
    if device["model"] == "cap_cmim":
        continue
    wanted = device["ng"] if device["model"] != "rppd" else 1
    if fingers_drawn.get(name, 0) != wanted:
        fail(f"{name} has {wanted} fingers in {NETLIST} and {fingers_drawn.get(name, 0)} drawn")

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------
# Over and under every row runs a channel of Metal3 tracks, one a net. Every
# net that leaves its channel or is a port gets one vertical Metal4 spine:
# the supplies and the capacitor nets in a field left of the rows, the rest
# near the middle of their terminals, over the rows.

POWER = ("vdd", "vss")
TRACK, TRACK_POWER, TRACK_SPACE = 0.24, 1.0, 0.36
CLEAR = 1.0


def track_width(net):
    return TRACK_POWER if net in POWER else TRACK


channels = {}            # (row, side) -> ({net: offset from the row edge}, depth)
for number, row in enumerate(ROW_CELLS):
    for side in ("down", "up"):
        nets = []
        for terminal_side, x, y, net in sorted(row.terminals, key=lambda t: t[1]):
            if terminal_side == side and net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: net not in POWER)
        offsets, position = {}, CLEAR
        for net in nets:
            offsets[net] = position + track_width(net) / 2
            position += track_width(net) + TRACK_SPACE
        channels[number, side] = (offsets, position)

# nets of both columns take their spines in the gap between them
columns_of = {}
for row, column in zip(ROW_CELLS, ROW_COLUMN):
    for side, x, y, net in row.terminals:
        columns_of.setdefault(net, set()).add(column)
FIELD = ["vss", "vdd", "n1", "n2", "n3"]
gap_nets = FIELD + sorted(net for net, seen in columns_of.items() if len(seen) > 1 and net not in FIELD)
spine_x = {}
width0 = max(row.width for row, column in zip(ROW_CELLS, ROW_COLUMN) if column == 0)
x = width0 + 4.0
for net in gap_nets:
    width = track_width(net)
    spine_x[net] = x + width / 2
    x += width + (2.0 if net in FIELD else 0.4)
column_x = {0: 0.0, 1: x + 4.0}
column_span = {0: (0.0, width0),
               1: (column_x[1], column_x[1] + max(row.width for row, column in zip(ROW_CELLS, ROW_COLUMN) if column == 1))}

# Tracks of the first column run right to their gap spines and those of the
# second run left, so a net whose track in the first column shares its height
# with another net's track in the second must have its spine further left.
# The gap's slots are handed out in that order, else by name. Where no order
# serves, or a supply or capacitor net would cross, the second column is
# lifted by half a micron until one does.
def plan(lift):
    origins, column_top = [], {1: lift}
    for number, row in enumerate(ROW_CELLS):
        column = ROW_COLUMN[number]
        y = column_top.get(column, 0.0) + channels[number, "down"][1] + 0.6
        origins.append((column_x[column], y))
        column_top[column] = y + row.height + 0.6 + channels[number, "up"][1] + 1.0
    tracks = {}
    for number, row in enumerate(ROW_CELLS):
        left, origin = origins[number]
        edge = {"down": origin - 0.6, "up": origin + row.height + 0.6}
        sign = {"down": -1.0, "up": 1.0}
        spans = {}
        for side, x, y, net in row.terminals:
            x0, x1 = spans.get((side, net), (x + left, x + left))
            spans[side, net] = (min(x0, x + left), max(x1, x + left))
        for (side, net), (x0, x1) in spans.items():
            track_y = edge[side] + sign[side] * channels[number, side][0][net]
            tracks.setdefault(net, []).append((track_y, x0, x1))
    return origins, tracks


def clash(tracks, first, second):
    return any(abs(y0 - y1) < (track_width(first) + track_width(second)) / 2 + TRACK_SPACE
               for y0, x0, _ in tracks[first] if x0 < column_x[1]
               for y1, x1, _ in tracks[second] if x1 >= column_x[1])


def gap_order(tracks):
    movable = [net for net in gap_nets if net not in FIELD]
    order = []
    while len(order) < len(movable):
        ready = [net for net in movable if net not in order
                 and not any(clash(tracks, other, net) for other in movable if other not in order and other != net)]
        if not ready:
            return None
        order.append(ready[0])
    slots = dict(spine_x)
    slots.update(zip(order, sorted(spine_x[net] for net in movable)))
    for first in gap_nets:
        for second in gap_nets:
            if first != second and clash(tracks, first, second) and slots[first] > slots[second]:
                return None
    return slots


for step in range(41):
    origins, planned = plan(0.5 * step)
    slots = gap_order(planned)
    if slots is not None:
        break
else:
    fail("no lift of the second column up to 20 um keeps the gap's tracks apart")
spine_x.update(slots)

for row, (x, y) in zip(ROW_CELLS, origins):
    place(top, row.cell, x, y)

tracks = planned         # net -> [(y, x0, x1)]
terminal_x = {}          # net -> [x]
for number, row in enumerate(ROW_CELLS):
    left, origin = origins[number]
    edge = {"down": origin - 0.6, "up": origin + row.height + 0.6}
    sign = {"down": -1.0, "up": 1.0}
    for side, x, y, net in row.terminals:
        x += left
        track_y = edge[side] + sign[side] * channels[number, side][0][net]
        low, high = sorted((origin + y, track_y))
        box(top, "Metal2", x - 0.1, low - CUT / 2 - 0.05, x + 0.1, high + CUT / 2 + 0.05)
        via(top, "Via2", x, track_y, CUT)
        terminal_x.setdefault(net, []).append(x)

# Capacitors other than the array's units sit below the array, smallest
# first, each 6 um lower than the last and to its right. Each top plate's
# strap then runs right at a height of its own, clear of the other plates'
# vias, to its net's spine, which reaches down to it.
CAP_UNIT_NAMES = "(" + "|".join(("c1", "c2", "c3")) + ")[a-z]"
extra_caps = sorted(((device["w"], name, device["pins"][0]) for name, device in DEVICES.items()
                     if device["model"] == "cap_cmim" and not re.fullmatch(CAP_UNIT_NAMES, name)))
for name in (name for _, name, _ in extra_caps):
    if DEVICES[name]["pins"][1] != "vss" or DEVICES[name]["w"] != DEVICES[name]["l"]:
        fail(f"{name} must be square with its bottom plate on vss to sit below the array")
extra_places = []        # (name, net, side, x0, y0)
x = -6.0 - len(CAP_ARRAY[0]) * CAP_PITCH + 9.0
for number, (side, name, net) in enumerate(extra_caps):
    top_y = -6.0 - 6.0 * number
    extra_places.append((name, net, side, x, top_y - side))
    x += side + 4.0
strap_ys = {}
for name, net, side, x0, y0 in extra_places:
    strap_ys.setdefault(net, []).append(y0 + side / 2)

# local spines on a grid, each in the free slot nearest its terminals' median
SPINE_PITCH = 0.64
slots = {}               # slot -> [(y0, y1)]
local = [net for net in sorted(tracks) if net not in spine_x and (len(tracks[net]) > 1 or net in PORTS)]
local.sort(key=lambda net: -(max(y for y, _, _ in tracks[net]) - min(y for y, _, _ in tracks[net])))
for net in local:
    ys = [y for y, _, _ in tracks[net]] + strap_ys.get(net, [])
    low, high = min(ys) - 1.5, max(ys) + 1.5
    xs = sorted(terminal_x[net])
    ideal = round(xs[len(xs) // 2] / SPINE_PITCH)
    for step in range(4000):
        slot = ideal + (step + 1) // 2 * (1 if step % 2 else -1)
        low_x, high_x = column_span[min(columns_of[net])]
        if not low_x + 1.0 <= slot * SPINE_PITCH <= high_x - 1.0:
            continue
        if all(high < y0 or low > y1 for y0, y1 in slots.get(slot, [])):
            slots.setdefault(slot, []).append((low, high))
            spine_x[net] = slot * SPINE_PITCH
            break
    else:
        fail(f"no free spine slot for {net}")

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Each unit keeps its own Metal5 plate, because a plate wider than 30 um
# needs slits. Bridges of Metal5 join the plates to vss, and TopMetal2 straps,
# one a net in each unit row, reach the top plates through TopVia2.

UNIT = 22.35
STRAP, STRAP_AT = 2.4, {"d": 2.5, "2": 8.0, "1": 13.5, "3": 19.0}
NET_OF = {"d": "vss", "1": "n1", "2": "n2", "3": "n3"}

units_drawn = {}
reach = {}               # net -> [y] of its spine's stacks down from the array
unit_cell = kit_cell("cmim", w=um(UNIT), l=um(UNIT))
array_right = -6.0
columns = len(CAP_ARRAY[0])
array_x = array_right - columns * CAP_PITCH
array_y = 0.0
straps = []              # (net, y, x0)
for row_number, pattern in enumerate(CAP_ARRAY):
    y0 = array_y + (len(CAP_ARRAY) - 1 - row_number) * CAP_PITCH
    for column, letter in enumerate(pattern):
        x0 = array_x + column * CAP_PITCH
        place(top, unit_cell, x0, y0)
        if letter != "d":
            base = CAP_UNITS[letter]
            units_drawn[base] = units_drawn.get(base, 0) + 1
        box(top, "Metal5", x0 + UNIT, y0 + 9.0, x0 + CAP_PITCH, y0 + 12.0)
        if row_number:
            box(top, "Metal5", x0 + 9.0, y0 + UNIT, x0 + 12.0, y0 + CAP_PITCH)
        via(top, "TopVia2", x0 + UNIT / 2, y0 + STRAP_AT[letter], 0.9)
    for letter in sorted(set(pattern), key=lambda letter: STRAP_AT[letter]):
        straps.append((NET_OF[letter], y0 + STRAP_AT[letter], array_x + pattern.index(letter) * CAP_PITCH))

for base in CAP_UNITS.values():
    wanted = sum(1 for name in DEVICES if re.fullmatch(base + "[a-z]", name))
    if units_drawn.get(base, 0) != wanted:
        fail(f"{base} has {wanted} units in {NETLIST} and {units_drawn.get(base, 0)} drawn")

# bottom plates to the vss spine, one bridge a unit row
for row_number in range(len(CAP_ARRAY)):
    y0 = array_y + row_number * CAP_PITCH
    box(top, "Metal5", array_right - CAP_PITCH + UNIT, y0 + 9.0, spine_x["vss"] + 0.5, y0 + 12.0)
    reach.setdefault("vss", []).append(y0 + 10.5)
    for step in (-0.3, 0.3):
        for rise in (-0.9, -0.3, 0.3, 0.9):
            via(top, "Via4", spine_x["vss"] + step, y0 + 10.5 + rise, CUT)

# the other capacitors below the array, their plates bridged up to it
for name, net, side, x0, y0 in extra_places:
    place(top, kit_cell("cmim", w=um(side), l=um(side)), x0, y0)
    box(top, "Metal5", x0 + 1.0, y0 + side, x0 + 3.0, array_y)
    via(top, "TopVia2", x0 + side / 2, y0 + side / 2, 0.9)
    straps.append((net, y0 + side / 2, x0))

for net, y, x0 in straps:
    x1 = spine_x[net]
    box(top, "TopMetal2", x0, y - STRAP / 2, x1 + 1.0, y + STRAP / 2)
    via(top, "TopVia2", x1, y, 0.9)
    box(top, "TopMetal1", x1 - 1.0, y - 1.0, x1 + 1.0, y + 1.0)
    via(top, "TopVia1", x1, y, 0.42)
    box(top, "Metal5", x1 - 0.4, y - 0.4, x1 + 0.4, y + 0.4)
    via(top, "Via4", x1, y, CUT)
    reach.setdefault(net, []).append(y)

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------

# Two tracks of one net that meet its spine within a track width of each
# other overlap there, so only the first takes vias, since the vias of both
# would merge into one cut wider than the kit allows (V3.a).
spine_nets = local + gap_nets
drawn = {}               # net -> [(x0, y0, x1, y1)] of its Metal3 tracks
landed = {}              # net -> [y] of the tracks that took vias
for net, runs in tracks.items():
    width = track_width(net)
    for y, x0, x1 in runs:
        if net in spine_x:
            x0, x1 = min(x0, spine_x[net]), max(x1, spine_x[net])
        end = CUT / 2 + 0.05 + (0.3 if width > 0.5 else 0.0)
        if x1 - x0 < 0.5:
            x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
        drawn.setdefault(net, []).append((x0 - end, y - width / 2, x1 + end, y + width / 2))
        box(top, "Metal3", *drawn[net][-1])
        if net in spine_x and not any(abs(y - other) < width + TRACK_SPACE for other in landed.get(net, [])):
            landed.setdefault(net, []).append(y)
            for step in ((-0.3, 0.3) if width > 0.5 else (0.0,)):
                for rise in ((-0.25, 0.25) if width > 0.5 else (0.0,)):
                    via(top, "Via3", spine_x[net] + step, y + rise, CUT)

# Tracks of one net from the two columns can meet at a gap spine closer than
# the Metal3 space, which the kit's deck flags (M3.b). Such a gap is filled
# over the width that both tracks cover.
for net, shapes in drawn.items():
    for lower in shapes:
        for upper in shapes:
            left, right = max(lower[0], upper[0]), min(lower[2], upper[2])
            if right > left and 0 < upper[1] - lower[3] < TRACK_SPACE:
                box(top, "Metal3", left, lower[3], right, upper[1])

for net in spine_nets:
    ys = [y for y, x0, x1 in tracks[net]] + reach.get(net, [])
    width = track_width(net)
    x = spine_x[net]
    low, high = min(ys) - width / 2 - 0.1, max(ys) + width / 2 + 0.1
    if high - low < 2.0:
        low, high = (low + high) / 2 - 1.0, (low + high) / 2 + 1.0
    box(top, "Metal4", x - width / 2, low, x + width / 2, high)
    if net in PORTS:
        middle = (low + high) / 2
        box(top, "Metal4.pin", x - width / 2, middle - 0.5, x + width / 2, middle + 0.5)
        top.shapes(LAYERS["Metal4.text"]).insert(db.DText(net, db.DTrans(x, middle)))

missing = [net for net in PORTS if net not in spine_x]
if missing:
    fail(f"the ports {', '.join(missing)} have no wire")

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
extent = top.dbbox()
print(f"core.py: {OUT}, {extent.width():.1f} um x {extent.height():.1f} um, "
      f"{len(DEVICES)} devices, {len(spine_nets)} spines")
