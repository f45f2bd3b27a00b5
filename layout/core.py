#!/usr/bin/env python3
"""Draws the bit cell in its three flavours, a 2 x 2 block of mixed flavours, the sense slice and the replica load."""

import argparse
import os

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# Cell pitch along the wordline (x) and along the bitline (y)
CELL_WIDTH = 2.75
CELL_HEIGHT = 3.235

FLAVOURS = ("svt", "lvtpg", "lvt")


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    corners = (round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3))
    cell.add(gdstk.rectangle(*corners, layer=number, datatype=datatype))


def label(cell, layer, text, x, y):
    number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


def contact(cell, x, y):
    box(cell, "licon", x, y, x + 0.17, y + 0.17)


def mcon(cell, x, y):
    box(cell, "mcon", x, y, x + 0.17, y + 0.17)


def gate_contact(cell, x, y, upright=False):
    """Poly contact centred at (x, y): its pad, npc and li1 pad (upright: 0.17 um wide)"""
    contact(cell, x - 0.085, y - 0.085)
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if upright:
        box(cell, "li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    else:
        box(cell, "li1", x - 0.165, y - 0.085, x + 0.165, y + 0.085)


def li_to_met2(cell, x, y):
    """mcon and via stacked at (x, y), with 0.32 um pads of met1 and met2"""
    mcon(cell, x - 0.085, y - 0.085)
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via(cell, x, y):
    box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def tap(cell, x, y, well):
    """0.41 x 0.25 um tap with its licon and li1 pad, lower corner at (x, y)"""
    box(cell, "tap", x, y, x + 0.41, y + 0.25)
    box(cell, "nsdm" if well == "n" else "psdm", x - 0.125, y - 0.125, x + 0.535, y + 0.375)
    contact(cell, x + 0.12, y + 0.04)
    box(cell, "li1", x + 0.04, y + 0.04, x + 0.37, y + 0.21)


def strip(cell, x, y, width, nodes, length=0.15, gap=0.055):
    """Fingers along x from (x, y): a contacted column for each node, gates between.

    gap is the licon to gate space, one value or one for each side of each gate. Returns the
    licon x of each node, the x span of each gate and the end of the diffusion.
    """
    gaps = list(gap) if isinstance(gap, (list, tuple)) else [gap] * (2 * len(nodes) - 2)
    contacts, gates = [], []
    cursor = x + 0.06
    for index in range(len(nodes)):
        contacts.append(cursor)
        cursor += 0.17
        if index < len(nodes) - 1:
            before, after = gaps[2 * index], gaps[2 * index + 1]
            gates.append((cursor + before, cursor + before + length))
            cursor += before + length + after
    end = cursor + 0.06
    box(cell, "diff", x, y, end, y + width)

    count = int((width + 0.05) / 0.34 + 1e-6)
    first = y + (width - 0.34 * count + 0.17) / 2
    for left in contacts:
        for row in range(count):
            contact(cell, left, first + 0.34 * row)
        box(cell, "li1", left, first - 0.08, left + 0.17, first + 0.34 * count - 0.17 + 0.08)
    return contacts, gates, end


# BIT CELL
def bitcell(flavour, labelled=True):
    cell = gdstk.Cell(f"bitcell_{flavour}")
    mid = CELL_WIDTH / 2

    # wells and implants
    box(cell, "nwell", 0, 2.21, CELL_WIDTH, 3.54)
    box(cell, "nsdm", 0, 0.49, CELL_WIDTH, 1.58)
    box(cell, "psdm", 0.44, 2.265, 2.31, 2.935)
    box(cell, "psdm", 1.045, -0.25, 1.705, 0.25)
    box(cell, "nsdm", 1.045, 2.985, 1.705, 3.485)

    # The ptap and ntap sit on the cell's lower and upper edges, so mirrored rows share them.
    box(cell, "tap", 1.17, -0.125, 1.58, 0.125)
    box(cell, "tap", 1.17, 3.11, 1.58, 3.36)
    contact(cell, 1.29, -0.085)
    contact(cell, 1.29, 3.15)

    # nmos strip: bl | pass gate | q | pull-down | vss | pull-down | qb | pass gate | blb
    box(cell, "diff", 0.135, 0.615, 2.615, 1.035)
    box(cell, "diff", 0.70, 0.615, 2.05, 1.455)
    for x in (0.195, 0.625, 1.29, 1.955, 2.385):
        contact(cell, x, 0.675)
    contact(cell, 1.29, 1.015)

    # pmos strip: q | pull-up | vdd | pull-up | qb
    box(cell, "diff", 0.565, 2.39, 2.185, 2.81)
    for x in (0.625, 1.29, 1.955):
        contact(cell, x, 2.515)

    # pass gates, contacted under the wordline
    for gate in (0.42, 2.18):
        box(cell, "poly", gate, 0.205, gate + 0.15, 1.165)
        box(cell, "poly", gate - 0.09, 0.205, gate + 0.24, 0.475)
        contact(cell, gate - 0.01, 0.255)
        box(cell, "npc", gate - 0.11, 0.155, gate + 0.26, 0.525)

    # left inverter gate (qb), contacted in the upper track of the gap
    box(cell, "poly", 0.985, 0.485, 1.135, 1.905)
    box(cell, "poly", 0.885, 1.905, 1.265, 2.235)
    box(cell, "poly", 0.885, 2.235, 1.235, 2.94)
    contact(cell, 1.045, 1.985)

    # right inverter gate (q), contacted in the lower track of the gap
    box(cell, "poly", 1.615, 0.485, 1.765, 2.215)
    box(cell, "poly", 1.485, 1.565, 1.765, 1.895)
    box(cell, "poly", 1.515, 2.215, 1.865, 2.94)
    contact(cell, 1.535, 1.645)
    box(cell, "npc", 0.945, 1.545, 1.805, 2.255)

    # The pass gates and pull-downs share one diffusion, so the gap between them is held at
    # 0.415 um: Magic's lvtn.3b asks that much between an lvt gate and any other gate.
    if flavour == "lvt":
        box(cell, "lvtn", 0.24, 0.435, 2.51, 1.635)
    elif flavour == "lvtpg":
        box(cell, "lvtn", 0.24, 0.435, 0.75, 1.215)
        box(cell, "lvtn", 2.0, 0.435, 2.51, 1.215)

    # local interconnect
    box(cell, "li1", 0, 0.255, CELL_WIDTH, 0.425)                  # wordline
    box(cell, "li1", 0, -0.085, CELL_WIDTH, 0.085)                 # vss rail
    box(cell, "li1", 0.195, 0.595, 0.365, 0.925)                   # bl
    box(cell, "li1", 2.385, 0.595, 2.555, 0.925)                   # blb
    box(cell, "li1", 1.29, 0.595, 1.46, 1.265)                     # vss
    box(cell, "li1", 0.625, 0.595, 0.795, 2.765)                   # q
    box(cell, "li1", 0.625, 1.645, 1.785, 1.815)
    box(cell, "li1", 1.955, 0.595, 2.125, 2.765)                   # qb
    box(cell, "li1", 0.965, 1.985, 2.125, 2.155)
    box(cell, "li1", 1.29, 2.435, 1.46, 3.32)                      # vdd
    box(cell, "li1", 0, 3.15, CELL_WIDTH, 3.32)                    # vdd rail

    # metal 1: bl, vdd, vss, vdd, blb
    mcon(cell, 0.195, 0.675)
    mcon(cell, 2.385, 0.675)
    mcon(cell, 1.29, -0.085)
    mcon(cell, 1.29, 0.675)
    mcon(cell, 1.29, 1.035)
    mcon(cell, 0.625, 3.15)
    mcon(cell, 1.955, 3.15)
    box(cell, "met1", 0.165, 0, 0.395, CELL_HEIGHT)
    box(cell, "met1", 2.355, 0, 2.585, CELL_HEIGHT)
    box(cell, "met1", 1.26, -0.145, 1.49, CELL_HEIGHT)
    box(cell, "met1", 0.595, 0, 0.825, 3.38)
    box(cell, "met1", 1.925, 0, 2.155, 3.38)

    if not labelled:
        return cell
    label(cell, "met1", "bl", 0.28, 1.6)
    label(cell, "met1", "blb", 2.47, 1.6)
    label(cell, "met1", "vss", mid, 1.6)
    label(cell, "met1", "vdd", 0.71, 1.6)
    label(cell, "li1", "wl", mid, 0.34)
    return cell


def place(parent, child, column, row):
    """Odd rows are mirrored, so neighbouring rows share their taps and nwell."""
    x = column * CELL_WIDTH
    if row % 2:
        parent.add(gdstk.Reference(child, (x, (row + 1) * CELL_HEIGHT), x_reflection=True))
    else:
        parent.add(gdstk.Reference(child, (x, row * CELL_HEIGHT)))


# PRECHARGE
PRECHARGE = (0.7, 0.42)       # pull-up and equaliser widths, um
DL_PRECHARGE = (1.4, 0.7)


def precharge(name, lines, pull, equaliser):
    """Two pull-ups and an equaliser on pre_n, in one nwell with its own tap"""
    cell = gdstk.Cell(name)
    x = 0.8
    low, high = lines

    # equaliser below, pull-ups above; the equaliser's contacts line up with the pull-ups'
    eq_y = 0.3
    _, (eq_gate,), _ = strip(cell, x, eq_y, equaliser, lines, gap=0.27)
    bar_y = eq_y + equaliser + 0.32
    pull_y = bar_y + 0.32
    contacts, gates, end = strip(cell, x, pull_y, pull, (low, "vdd", high))
    top = pull_y + pull

    # pre_n gates and their common contact
    box(cell, "poly", gates[0][0], bar_y - 0.165, gates[1][1], bar_y + 0.165)
    for left, right in gates:
        box(cell, "poly", left, bar_y, right, top + 0.13)
    box(cell, "poly", eq_gate[0], eq_y - 0.13, eq_gate[1], bar_y)
    middle = x + 0.575
    gate_contact(cell, middle, bar_y)
    li_to_met2(cell, middle, bar_y)

    # lines and supply
    for left in (contacts[0], contacts[2]):
        box(cell, "li1", left, eq_y, left + 0.17, pull_y + 0.2)
    tap_y = top + 0.3
    tap(cell, middle - 0.205, tap_y, "n")
    box(cell, "li1", contacts[1], pull_y, contacts[1] + 0.17, tap_y + 0.21)
    vdd_y = pull_y + pull / 2
    li_to_met2(cell, middle, vdd_y)

    height = tap_y + 0.43
    box(cell, "nwell", 0, 0, CELL_WIDTH, height)
    box(cell, "psdm", x - 0.125, eq_y - 0.125, end + 0.125, top + 0.125)
    for left in (contacts[0], contacts[2]):
        box(cell, "met1", left - 0.03, 0, left + 0.2, height)
        mcon(cell, left, vdd_y - 0.085)
    box(cell, "met2", 0, bar_y - 0.16, CELL_WIDTH, bar_y + 0.16)
    box(cell, "met2", 0, vdd_y - 0.16, CELL_WIDTH, vdd_y + 0.16)

    label(cell, "met1", low, contacts[0] + 0.085, height / 2)
    label(cell, "met1", high, contacts[2] + 0.085, height / 2)
    label(cell, "met2", "pre_n", 0.2, bar_y)
    label(cell, "met2", "vdd", 0.2, vdd_y)
    return cell


# MUX LEG
def mux_leg():
    """PMOS read pair over NMOS write pair, bl and blb in the middle, dl and dlb outside"""
    cell = gdstk.Cell("mux_leg")
    middle = CELL_WIDTH / 2
    n_y, p_y, width = 0.96, 2.48, 1.0

    for y in (n_y, p_y):
        left, (left_gate,), _ = strip(cell, 0.37, y, width, ("dl", "bl"))
        right, (right_gate,), _ = strip(cell, 1.66, y, width, ("blb", "dlb"))
    for column in left + right:
        box(cell, "li1", column, n_y, column + 0.17, p_y + width)

    # wsel under the NMOS, rsel_n over the PMOS
    for bar_y, y0, y1 in ((0.685, 0.52, n_y + width + 0.13), (3.8, p_y - 0.13, 3.965)):
        box(cell, "poly", left_gate[0], bar_y - 0.165, right_gate[1], bar_y + 0.165)
        for gate in (left_gate, right_gate):
            box(cell, "poly", gate[0], y0, gate[1], y1)
        gate_contact(cell, middle, bar_y)
        li_to_met2(cell, middle, bar_y)

    # taps
    tap(cell, middle - 0.205, 0.1, "p")
    li_to_met2(cell, middle, 0.225)
    tap(cell, middle - 0.205, 4.135, "n")
    li_to_met2(cell, middle, 4.26)

    height = 4.565
    box(cell, "nwell", 0, 2.3, CELL_WIDTH, height)
    box(cell, "nsdm", 0.245, n_y - 0.125, 2.505, n_y + width + 0.125)
    box(cell, "psdm", 0.245, p_y - 0.125, 2.505, p_y + width + 0.125)

    # met1: bl and blb from above, dl and dlb down to the data lines
    for column in (left[1], right[0]):
        box(cell, "met1", column - 0.03, n_y, column + 0.2, height)
        mcon(cell, column, p_y + 0.415)
    for column in (left[0], right[1]):
        box(cell, "met1", column - 0.03, 0, column + 0.2, n_y + width)
        mcon(cell, column, n_y + 0.415)
    for name, y in (("vss", 0.225), ("wsel", 0.685), ("rsel_n", 3.8), ("vdd", 4.26)):
        box(cell, "met2", 0, y - 0.16, CELL_WIDTH, y + 0.16)
        label(cell, "met2", name, 0.2, y)
    for name, column in (("dl", left[0]), ("bl", left[1]), ("blb", right[0]), ("dlb", right[1])):
        label(cell, "met1", name, column + 0.085, n_y + 0.5)
    return cell


# WRITE DRIVER
def write_driver():
    """Enable stack at the bottom, data pull-downs, keepers on top, the din inverter on the left"""
    cell = gdstk.Cell("write_driver")
    xi, xw = 0.8, 2.1
    enable_y, data_y, keep_y, wide = 0.9, 3.5, 6.665, 2.0

    # nmos: enable strip below two data strips, nl and nr shared
    (nl, vss, nr), (left_enable, right_enable), _ = strip(cell, xw + 0.68, enable_y, wide, ("nl", "vss", "nr"))
    (dl, _), (data_left,), _ = strip(cell, xw, data_y, wide, ("dl", "nl"), gap=0.18)
    (_, dlb), (data_right,), _ = strip(cell, xw + 1.54, data_y, wide, ("nr", "dlb"), gap=0.18)
    for column in (nl, nr):
        box(cell, "li1", column, enable_y + 1.9, column + 0.17, data_y + 0.1)
    (inv_vss, dinb), (inv_gate,), _ = strip(cell, xi, data_y, 0.42, ("vss", "dinb"), gap=0.18)

    # pmos: keepers over the data strips, the inverter's pull-up over its pull-down
    (_, keep_vdd, _), (keep_left, keep_right), _ = strip(cell, xw, keep_y, 0.42, ("dl", "vdd", "dlb"), gap=0.395)
    (inv_vdd, _), _, _ = strip(cell, xi, keep_y, 0.84, ("vdd", "dinb"), gap=0.18)

    # wen: both enable gates on one contact below the strip
    wen_y = enable_y - 0.275
    box(cell, "poly", left_enable[0], wen_y - 0.165, right_enable[1], wen_y + 0.165)
    for gate in (left_enable, right_enable):
        box(cell, "poly", gate[0], wen_y, gate[1], enable_y + wide + 0.13)
    gate_contact(cell, vss + 0.085, wen_y)
    li_to_met2(cell, vss + 0.085, wen_y)

    # din and dinb gates, contacted between the enable and data strips
    din_y = data_y - 0.275
    for gate in (data_left, data_right, inv_gate):
        middle = (gate[0] + gate[1]) / 2
        gate_contact(cell, middle, din_y, upright=True)
        top = keep_y + 0.84 + 0.13 if gate is inv_gate else data_y + wide + 0.13
        box(cell, "poly", gate[0], din_y, gate[1], top)
    for gate in (data_right, inv_gate):
        li_to_met2(cell, (gate[0] + gate[1]) / 2, din_y)
    box(cell, "li1", dinb, din_y - 0.085, data_left[1] - 0.075 + 0.085, din_y + 0.085)
    box(cell, "li1", dinb, din_y - 0.085, dinb + 0.17, keep_y + 0.5)

    # keepers cross-coupled in the gap: dl to the right gate low, dlb to the left gate high
    low, high = data_y + wide + 0.505, data_y + wide + 0.845
    for gate, y in ((keep_right, low), (keep_left, high)):
        middle = (gate[0] + gate[1]) / 2
        gate_contact(cell, middle, y)
        box(cell, "poly", gate[0], y, gate[1], keep_y + 0.42 + 0.13)
    box(cell, "li1", dl, low - 0.085, keep_right[1] + 0.09, low + 0.085)
    box(cell, "li1", keep_left[0] - 0.09, high - 0.085, dlb + 0.17, high + 0.085)
    for column in (dl, dlb):
        box(cell, "li1", column, data_y + 1.9, column + 0.17, keep_y + 0.2)

    # supplies: vss in the data band, vdd over the keepers
    supply_y = data_y + 1.0
    box(cell, "li1", vss, enable_y + 1.9, vss + 0.17, supply_y + 0.085)
    box(cell, "li1", inv_vss, data_y, inv_vss + 0.17, supply_y + 0.085)
    li_to_met2(cell, vss + 0.085, supply_y)
    li_to_met2(cell, inv_vss + 0.085, supply_y)
    tap(cell, 0.12, data_y, "p")
    box(cell, "li1", 0.49, data_y + 0.04, inv_vss + 0.17, data_y + 0.21)
    tap_y = 7.6
    tap(cell, keep_vdd + 0.085 - 0.205, tap_y, "n")
    box(cell, "li1", inv_vdd, tap_y + 0.04, keep_vdd + 0.17, tap_y + 0.21)
    for column in (inv_vdd, keep_vdd):
        box(cell, "li1", column, keep_y, column + 0.17, tap_y + 0.21)
    li_to_met2(cell, keep_vdd + 0.085, tap_y + 0.125)

    # wells and implants
    width, height = xw + 2.81, tap_y + 0.43
    box(cell, "nwell", 0, keep_y - 0.18, width, height)
    box(cell, "nsdm", xi - 0.125, enable_y - 0.125, xw + 2.635, data_y + wide + 0.125)
    box(cell, "nsdm", keep_vdd - 0.205, tap_y - 0.125, keep_vdd + 0.375, tap_y + 0.375)
    box(cell, "psdm", xi - 0.125, keep_y - 0.125, xw + 2.635, keep_y + 0.545)
    box(cell, "psdm", xi - 0.125, keep_y - 0.125, xi + 1.095, keep_y + 0.965)

    # ports
    for column, name in ((dl, "dl"), (dlb, "dlb")):
        mcon(cell, column, supply_y + 0.415)
        box(cell, "met1", column - 0.03, supply_y, column + 0.2, height)
        label(cell, "met1", name, column + 0.085, height - 0.3)
    for name, y in (("wen", wen_y), ("din", din_y), ("vss", supply_y), ("vdd", tap_y + 0.125)):
        box(cell, "met2", 0, y - 0.16, width, y + 0.16)
        label(cell, "met2", name, 0.2, y)
    return cell


# SENSE AMPLIFIER
def sense_amp():
    """StrongARM latch. The input pair is a cross-coupled quad: each input has two fingers in the
    lower row and two in the upper one, on opposite sides, so both share one centroid, and dp and
    dn each get one drain column a row. The wiring on the dp side is the mirror image of the
    dn side's, with inp and inn exchanged."""
    cell = gdstk.Cell("sense_amp")
    cx = 3.6
    tail_y, lower_y, upper_y, cross_y = 0.96, 3.8, 6.23, 8.01
    pull_y, reset_y = cross_y + 2.335, cross_y + 3.805
    dp_x, dn_x, strap = cx - 1.855, cx + 1.855, cx - 3.35

    # tail, two fingers under the outer tail columns of the quad
    (tail_left, vss, tail_right), tail_gates, _ = strip(cell, cx - 1.205, tail_y, 1.0,
                                                        ("tail", "vss", "tail"), gap=0.37)
    sae_low = tail_y - 0.275
    box(cell, "poly", cx - 1.635, sae_low - 0.165, cx + 1.635, sae_low + 0.165)
    for left, right in tail_gates:
        box(cell, "poly", left, sae_low, right, tail_y + 1.13)
    for side in (-1, 1):
        gate_contact(cell, cx + side * 1.5, sae_low)
        li_to_met2(cell, cx + side * 1.5, sae_low)
    box(cell, "li1", vss, 0.14, vss + 0.17, tail_y + 0.1)
    li_to_met2(cell, vss + 0.085, 0.225)
    for side in (-1, 1):
        tap(cell, cx + side * 2.2 - 0.205, 0.1, "p")
        li_to_met2(cell, cx + side * 2.2, 0.225)

    # input quad: lower row inn, inn, inp, inp; upper row inp, inp, inn, inn
    lower, lower_gates, _ = strip(cell, cx - 1.205, lower_y, 1.0, ("tail", "dn", "tail", "dp", "tail"), length=0.25)
    upper, upper_gates, _ = strip(cell, cx - 1.205, upper_y, 1.0, ("tail", "dp", "tail", "dn", "tail"), length=0.25)
    left, right = lower[1] + 0.085, lower[3] + 0.085
    tail_join = tail_y + 1.2
    for column in (lower[0], lower[2], lower[4]):
        box(cell, "li1", column, tail_join if column == lower[2] else tail_y + 0.9, column + 0.17, upper_y + 0.1)
    box(cell, "li1", lower[0], tail_join, lower[4] + 0.17, tail_join + 0.17)

    # dummy poly beside both rows, outside the diffusion
    for row_y in (lower_y, upper_y):
        for x in (cx - 1.205 - 0.075 - 0.25, cx + 1.205 + 0.075):
            box(cell, "poly", x, row_y, x + 0.25, row_y + 1.0)

    # gate bars, each contacted over its own pair's drain column and led out to the nearer side;
    # the four risers meet full-width inp and inn lines under the quad
    low, high = lower_y - 0.275, upper_y + 1.275
    inp_y, inn_y = lower_y - 1.2, lower_y - 0.74
    bars = ((lower_gates[:2], left, low, lower_y, "inn", -2.85), (lower_gates[2:], right, low, lower_y, "inp", 2.85),
            (upper_gates[:2], left, high, upper_y, "inp", -2.35), (upper_gates[2:], right, high, upper_y, "inn", 2.35))
    for gates, x, y, row_y, name, riser in bars:
        box(cell, "poly", gates[0][0], y - 0.165, gates[1][1], y + 0.165)
        for gate in gates:
            box(cell, "poly", gate[0], min(y, row_y - 0.13), gate[1], max(y, row_y + 1.13))
        gate_contact(cell, x, y)
        li_to_met2(cell, x, y)
        riser += cx
        line = inp_y if name == "inp" else inn_y
        via(cell, riser, y)
        via(cell, riser, line)
        box(cell, "met2", min(x, riser), y - 0.16, max(x, riser), y + 0.16)
        box(cell, "met1", riser - 0.16, line - 0.16, riser + 0.16, y + 0.16)

    # dp and dn cross between the rows, upper drains in met1, lower ones in met2
    turn, dn_low, dp_low = upper_y - 0.23, lower_y + 1.28, lower_y + 1.74
    for column, x, side in ((upper[1], dp_x, -1), (upper[3], dn_x, 1)):
        mcon(cell, column, upper_y + 0.075)
        box(cell, "met1", column - 0.03, turn - 0.115, column + 0.2, upper_y + 0.305)
        box(cell, "met1", min(column, x), turn - 0.115, max(column + 0.17, x), turn + 0.115)
    for column, x, y in ((lower[3], dp_x, dp_low), (lower[1], dn_x, dn_low)):
        middle = column + 0.085
        mcon(cell, column, lower_y + 0.755)
        box(cell, "met1", column - 0.03, lower_y + 0.695, column + 0.2, y)
        via(cell, middle, y)
        via(cell, x, y)
        box(cell, "met2", min(middle, x), y - 0.16, max(middle, x), y + 0.16)

    # cross-coupled inverters, as in the bit cell
    inner = (0.055, 0.335, 0.335, 0.055)
    (outn, dp), (left_gate,), _ = strip(cell, cx - 0.855, cross_y, 1.0, ("outn", "dp"))
    (dn, outp), (right_gate,), _ = strip(cell, cx + 0.135, cross_y, 1.0, ("dn", "outp"))
    strip(cell, cx - 0.855, pull_y, 1.0, ("outn", "vdd", "outp"), gap=inner)
    low, high = cross_y + 1.675, cross_y + 2.015
    box(cell, "poly", left_gate[0], cross_y - 0.13, left_gate[1], pull_y + 1.13)
    box(cell, "poly", right_gate[0], cross_y - 0.13, right_gate[1], pull_y + 1.13)
    box(cell, "poly", cx - 0.57, high - 0.165, cx - 0.155, high + 0.165)
    box(cell, "poly", cx + 0.155, low - 0.165, cx + 0.57, low + 0.165)
    contact(cell, cx - 0.375, high - 0.085)
    contact(cell, cx + 0.205, low - 0.085)
    box(cell, "npc", cx - 0.475, low - 0.185, cx + 0.475, high + 0.185)
    box(cell, "li1", outn, low - 0.085, cx + 0.455, low + 0.085)
    box(cell, "li1", cx - 0.455, high - 0.085, outp + 0.17, high + 0.085)
    for column in (outn, outp):
        box(cell, "li1", column, cross_y, column + 0.17, reset_y + 0.3)
    for column, x in ((dp, dp_x), (dn, dn_x)):
        mcon(cell, column, cross_y + 0.415)
        box(cell, "met1", min(column - 0.06, x), cross_y + 0.385, max(column + 0.23, x), cross_y + 0.615)

    # reset devices, all on one sae contact above them
    (_, vdd, _), reset_gates, _ = strip(cell, cx - 0.855, reset_y, 0.84, ("outn", "vdd", "outp"), gap=inner)
    (dp_top, vdd_left), (dp_gate,), _ = strip(cell, dp_x - 0.145, reset_y, 0.42, ("dp", "vdd"))
    (vdd_right, dn_top), (dn_gate,), _ = strip(cell, dn_x - 0.575, reset_y, 0.42, ("vdd", "dn"))
    sae_high = reset_y + 1.16
    box(cell, "poly", dp_gate[0], sae_high - 0.165, dn_gate[1], sae_high + 0.165)
    for gate in reset_gates + [dp_gate, dn_gate]:
        box(cell, "poly", gate[0], reset_y - 0.13, gate[1], sae_high)
    for column in (outn, outp):
        gate_contact(cell, column + 0.085, sae_high)
        li_to_met2(cell, column + 0.085, sae_high)
    # both risers start level with the lower crossing, so each runs as far beside its input strap
    for column in (dp_top, dn_top):
        mcon(cell, column, reset_y + 0.125)
        box(cell, "met1", column - 0.03, dn_low, column + 0.2, reset_y + 0.355)

    # supply rail, ntap and vdd
    rail_y = reset_y + 1.67
    box(cell, "li1", vdd, pull_y, vdd + 0.17, rail_y + 0.085)
    for column in (vdd_left, vdd_right):
        box(cell, "li1", column, reset_y, column + 0.17, rail_y + 0.085)
    box(cell, "li1", vdd_left, rail_y - 0.085, vdd_right + 0.17, rail_y + 0.085)
    tap(cell, cx - 0.205, rail_y - 0.125, "n")
    li_to_met2(cell, cx, rail_y)

    # sae joined down both sides, so dp and dn see the same edges
    for side in (-1, 1):
        x = cx + side * (cx - strap)
        for y, end in ((sae_low, cx + side * 1.5), (sae_high, cx + side * 0.71)):
            via(cell, x, y)
            box(cell, "met2", min(x, end), y - 0.16, max(x, end), y + 0.16)
        box(cell, "met1", x - 0.16, sae_low - 0.16, x + 0.16, sae_high + 0.16)

    # wells and implants
    width, height = 2 * cx, rail_y + 0.305
    box(cell, "nwell", 0, cross_y + 1.755, width, height)
    box(cell, "nsdm", cx - 1.33, tail_y - 0.125, cx + 1.33, cross_y + 1.125)
    box(cell, "psdm", cx - 2.125, pull_y - 0.125, cx + 2.125, reset_y + 0.965)

    # ports
    for name, y in (("vss", 0.225), ("inn", inn_y), ("inp", inp_y), ("vdd", rail_y)):
        box(cell, "met2", 0, y - 0.16, width, y + 0.16)
        label(cell, "met2", name, 0.2, y)
    label(cell, "met2", "sae", strap, sae_low)
    for column, name in ((outn, "outn"), (outp, "outp")):
        mcon(cell, column, pull_y + 0.415)
        box(cell, "met1", column - 0.06, pull_y + 0.355, column + 0.23, pull_y + 0.645)
        label(cell, "met1", name, column + 0.085, pull_y + 0.5)
    return cell


# MIXED BLOCK
# Both column edges of the array (svt|lvtpg, lvtpg|lvt) and two mixed row edges
QUAD_MAP = (("svt", "lvtpg"), ("lvtpg", "lvt"))


def quad():
    top = gdstk.Cell("bitcell_quad")
    children = {flavour: bitcell(flavour, labelled=False) for flavour in FLAVOURS}
    for row, flavours in enumerate(QUAD_MAP):
        for column, flavour in enumerate(flavours):
            place(top, children[flavour], column, row)
    for column in range(2):
        label(top, "met1", f"bl{column}", column * CELL_WIDTH + 0.28, 1.6)
        label(top, "met1", f"blb{column}", column * CELL_WIDTH + 2.47, 1.6)
    for row in range(2):
        label(top, "li1", f"wl{row}", 1.0, 0.34 if row == 0 else 2 * CELL_HEIGHT - 0.34)
    label(top, "met1", "vss", CELL_WIDTH / 2, 1.6)
    label(top, "met1", "vdd", 0.71, 1.6)
    return top, list(children.values())


# SENSE SLICE
# Column 31 of bit 7 over its periphery. Rows 0 to 47 keep their wordlines at vss and load the
# bitlines; rows 48 to 63 are the far cells. Bit blocks stand under the column, the supplies and
# pre_n come down trunks on the right, and the sense amplifier's inputs hang off the data lines.
SLICE_ROWS = 64
ACTIVE_ROWS = range(48, 64)
COLUMN_X = 8.25
TRUNKS = {"pre_n": 11.6, "vdd": 12.2, "vss": 12.8}


def strap(name, wordline=False, q=False, qb=False):
    """Overlay of li1 straps for a bit cell: wordline to the vss rail, q to vss, qb to the vdd rail"""
    cell = gdstk.Cell(name)
    if wordline:
        box(cell, "li1", 0.9, 0, 1.07, 0.3)
    if q:
        box(cell, "li1", 0.7, 1.095, 1.35, 1.265)
    if qb:
        box(cell, "li1", 1.955, 2.6, 2.125, 3.2)
    return cell


def bare(cell):
    copy = cell.copy(cell.name)
    copy.remove(*copy.labels)
    return copy


def top_of(cell):
    number, datatype = LAYERS["nwell"]
    return max(point[1] for polygon in cell.get_polygons(layer=number, datatype=datatype)
               for point in polygon.points)


def to_trunk(cell, name, x, y, shift=0):
    """A block's met2 line at y, carried right from x to its trunk"""
    box(cell, "met2", x, y - 0.16, shift + TRUNKS[name] + 0.16, y + 0.16)
    via(cell, shift + TRUNKS[name], y)


def sense_slice():
    top = gdstk.Cell("sense_slice")
    x0 = COLUMN_X

    # column of 64 lvt cells, the first 48 with their wordline tied to the vss rail
    cell = bitcell("lvt", labelled=False)
    tie = strap("wl_tie", wordline=True)
    for row in range(SLICE_ROWS):
        place(top, cell, 3, row)
        if row in ACTIVE_ROWS:
            label(top, "li1", f"wl{row}", x0 + 1.0, row * CELL_HEIGHT + (CELL_HEIGHT - 0.34 if row % 2 else 0.34))
        else:
            place(top, tie, 3, row)
    label(top, "met1", "bl", x0 + 0.28, 1.6)
    label(top, "met1", "blb", x0 + 2.47, 1.6)

    # A neighbouring bitline on each side is held at vdd, as column 30's blb and the next column's
    # bl are in a read of column 31, so both its lines carry the coupling they have in the array.
    for outer, inner in ((-0.28, 0.71), (CELL_WIDTH + 0.28, 2.04)):
        box(top, "met1", x0 + outer - 0.115, 0, x0 + outer + 0.115, SLICE_ROWS * CELL_HEIGHT)
        via(top, x0 + outer, 2.4)
        via(top, x0 + inner, 2.4)
        box(top, "met2", x0 + min(outer, inner), 2.24, x0 + max(outer, inner), 2.56)

    # array foot: supplies onto met2, bitlines stepped in to the precharge contacts
    box(top, "met1", x0 + 1.26, -0.61, x0 + 1.49, 0)
    via(top, x0 + 1.375, -0.45)
    to_trunk(top, "vss", x0 + 1.375, -0.45)
    for x in (0.71, 2.04):
        box(top, "met1", x0 + x - 0.115, -1.25, x0 + x + 0.115, 0)
        via(top, x0 + x, -1.09)
    to_trunk(top, "vdd", x0 + 0.71, -1.09)
    for outer, inner in ((0.165, 0.83), (2.355, 1.69)):
        box(top, "met1", x0 + outer, -1.83, x0 + outer + 0.23, 0)
        box(top, "met1", x0 + min(outer, inner), -1.83, x0 + max(outer, inner) + 0.23, -1.6)
        box(top, "met1", x0 + inner, -2.0, x0 + inner + 0.23, -1.6)

    blocks = periphery_blocks()
    layout = periphery(top, blocks, {name: bare(block) for name, block, _, _ in blocks})
    ports = layout["ports"]
    for block, name in (("mux_leg", "rsel_n"), ("mux_leg", "wsel"), ("write_driver", "wen"),
                        ("write_driver", "din"), ("sense_amp", "sae"), ("sense_amp", "outp"), ("sense_amp", "outn")):
        label(top, "met1" if name.startswith("out") else "met2", name, *ports[block][name])
    for name, y in layout["levels"].items():
        label(top, "met2", name, layout["taps"][name][-1], y)
    for name, x in TRUNKS.items():
        label(top, "met1", name, x, layout["bottom"] + 1.0)
    return top, [cell, tie] + list(layout["placed"].values())


def periphery_blocks():
    """The bit blocks under a column, top down: name, block, x and the gap above it"""
    return [("precharge", precharge("precharge", ("bl", "blb"), *PRECHARGE), COLUMN_X, 1.9),
            ("mux_leg", mux_leg(), COLUMN_X, 0),
            ("dl_precharge", precharge("dl_precharge", ("dl", "dlb"), *DL_PRECHARGE), COLUMN_X, 1.4),
            ("write_driver", write_driver(), 0, 0.53),
            ("sense_amp", sense_amp(), 0, 0.57)]


def periphery(top, blocks, bares, shift=0, omit=()):
    """Places the bit blocks under the column's foot with their data lines and trunks, moved right
    by shift. A block named in omit keeps its place and its ports, but is not drawn; the data
    lines and the spines keep their full length all the same."""
    ports, origins, heights, placed = {}, {}, {}, {}
    y = 0
    for name, block, x, gap in blocks:
        y -= gap + top_of(block)
        x += shift
        origins[name] = (x, y)
        heights[name] = top_of(block)
        ports[name] = {text.text: (x + text.origin[0], y + text.origin[1]) for text in block.labels}
        if name not in omit:
            placed[name] = bares[name]
            top.add(gdstk.Reference(bares[name], (x, y)))
        if name == "write_driver":
            y = min(y, origins["dl_precharge"][1])
    width = {name: block.bounding_box()[1][0] for name, block, _, _ in blocks}

    # supplies and pre_n out to the trunks; the other controls stay on their own block's line
    for block in placed:
        right = origins[block][0] + (CELL_WIDTH if block in ("precharge", "mux_leg", "dl_precharge") else width[block])
        for name in ("pre_n", "vdd", "vss"):
            if name in ports[block]:
                to_trunk(top, name, right, ports[block][name][1], shift)

    # data lines: two met2 lines under the mux leg, which every block taps from below
    mux_bottom = origins["mux_leg"][1]
    levels = {"dl": mux_bottom - 0.465, "dlb": mux_bottom - 0.925}
    taps = {"dl": [], "dlb": []}
    for name in ("dl", "dlb"):
        x = ports["mux_leg"][name][0]
        box(top, "met1", x - 0.115, levels[name] - 0.16, x + 0.115, mux_bottom + 0.96)
        taps[name].append(x)
        for block in ("dl_precharge", "write_driver"):
            x, _ = ports[block][name]
            box(top, "met1", x - 0.115, origins[block][1] + heights[block] - 0.1, x + 0.115, levels[name] + 0.16)
            taps[name].append(x)

    # sense amplifier inputs: inp on dl, inn on dlb, down two spines beside the write driver
    edge = shift + width["sense_amp"]
    spine = edge + 0.4
    for name, port in (("dl", "inp"), ("dlb", "inn")):
        _, y = ports["sense_amp"][port]
        box(top, "met1", spine - 0.16, y - 0.16, spine + 0.16, levels[name] + 0.16)
        box(top, "met2", edge, y - 0.16, spine + 0.16, y + 0.16)
        via(top, spine, y)
        taps[name].append(spine)
        spine += 0.6

    # both data lines run the full span, so they carry the same wire
    span = min(taps["dl"] + taps["dlb"]) - 0.16, max(taps["dl"] + taps["dlb"]) + 0.16
    for name, xs in taps.items():
        y = levels[name]
        xs.sort()
        for x in xs:
            via(top, x, y)
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.46:
                box(top, "met1", left, y - 0.16, right, y + 0.16)
        box(top, "met2", span[0], y - 0.16, span[1], y + 0.16)

    # trunks
    bottom = origins["sense_amp"][1]
    for x in TRUNKS.values():
        box(top, "met1", shift + x - 0.16, bottom, shift + x + 0.16, -0.29)
    return {"ports": ports, "origins": origins, "levels": levels, "taps": taps, "span": span,
            "bottom": bottom, "placed": placed}


# REPLICA LOAD
# The cell array of the replica column, drawn from the lvt cell. Four replica cells sit at the far
# end of their bitlines, as row 63 does. Every other cell is idle with its wordline on vss, q on vss
# and qb on vdd, so its devices are all in parallel with their twins, and blb is tied to vdd at the
# foot. The columns hold 392 cells, 6.125 array columns of bitline against the schematic's 6.12.
# The replica's bitline precharge stays schematic; its mux legs and data lines are drawn below.
REPLICA_HEIGHTS = (64, 64, 64, 64, 63, 63, 10)    # cells in each column, left to right


def replica_load():
    top = gdstk.Cell("replica_load")
    cell = bitcell("lvt", labelled=False)
    idle = strap("idle_strap", wordline=True, q=True, qb=True)
    replica = strap("replica_strap", qb=True)
    for column, height in enumerate(REPLICA_HEIGHTS):
        for row in range(height):
            place(top, cell, column, row)
            place(top, replica if row == SLICE_ROWS - 1 else idle, column, row)

    # bitlines strapped in met2 at the foot and in row 62, so they act as one wide line
    for y, heights in ((-1.0, REPLICA_HEIGHTS), (62 * CELL_HEIGHT + 1.6, [h for h in REPLICA_HEIGHTS if h > 62])):
        for column in range(len(heights)):
            via(top, column * CELL_WIDTH + 0.28, y)
        box(top, "met2", 0.12, y - 0.16, (len(heights) - 1) * CELL_WIDTH + 0.44, y + 0.16)
    for column in range(len(REPLICA_HEIGHTS)):
        x = column * CELL_WIDTH
        box(top, "met1", x + 0.165, -1.16, x + 0.395, 0)

        # blb onto the vdd line beside it
        box(top, "met1", x + 1.925, -0.55, x + 2.585, -0.32)
        box(top, "met1", x + 1.925, -0.55, x + 2.155, 0)
        box(top, "met1", x + 2.355, -0.55, x + 2.585, 0)

    # column 31's blb beside the first bitline, at vdd as it is while the array idles in calibration
    box(top, "met1", -0.395, 0, -0.165, SLICE_ROWS * CELL_HEIGHT)
    via(top, -0.28, 2.4)
    via(top, 0.71, 2.4)
    box(top, "met2", -0.28, 2.24, 0.71, 2.56)

    label(top, "li1", "rwl", 1.0, SLICE_ROWS * CELL_HEIGHT - 0.34)
    label(top, "met2", "rbl", 0.28, -1.0)
    label(top, "met1", "vdd", 0.71, 1.6)
    label(top, "met1", "vss", CELL_WIDTH / 2, 1.6)
    return top, [cell, idle, replica]


# REPLICA PERIPHERY
# Six copies of the slice's periphery below its precharge, drawn by the same code as the slice, so
# each data line carries the slice's wiring: the open mux leg, the data-line precharge, the write
# driver, the sense amplifier and the data lines with their spines. The sixth copy has no sense
# amplifier, because the detector on the replica bitline is the sixth sense input. The closed legs
# are not drawn here, as they are not in the slice (replica_closed_legs).
# The copies' bl and dl are not strapped. They are labelled rbl and rdl in every copy and joined
# in the netlist, as the replica load's rbl is, so no wire is added that the array node lacks.
REPLICA_PERIPHERY_COPIES = 6
PERIPHERY_PITCH = 13.5


def replica_periphery():
    top = gdstk.Cell("replica_periphery")
    blocks = periphery_blocks()
    bares = {name: bare(block) for name, block, _, _ in blocks}
    last = REPLICA_PERIPHERY_COPIES - 1
    for copy in range(REPLICA_PERIPHERY_COPIES):
        shift = copy * PERIPHERY_PITCH
        omit = ("precharge", "sense_amp") if copy == last else ("precharge",)
        layout = periphery(top, blocks, bares, shift, omit)
        ports = layout["ports"]
        mux = ports["mux_leg"]
        mux_top = layout["origins"]["mux_leg"][1] + top_of(bares["mux_leg"])

        # leg open for reading: rsel_n and wsel onto vss at its right edge
        edge = layout["origins"]["mux_leg"][0] + CELL_WIDTH
        box(top, "met2", edge - 0.32, mux["vss"][1] - 0.16, edge, mux["rsel_n"][1] + 0.16)

        # blb onto the leg's vdd line
        x = mux["blb"][0]
        box(top, "met1", x - 0.115, mux_top - 0.1, x + 0.115, mux_top + 0.51)
        via(top, x, mux_top + 0.35)
        box(top, "met2", x - 0.16, mux["vdd"][1], x + 0.16, mux_top + 0.35)

        # dlb held at vdd
        to_trunk(top, "vdd", layout["span"][1], layout["levels"]["dlb"], shift)
        label(top, "met1", "rbl", *mux["bl"])
        label(top, "met2", "rdl", layout["taps"]["dl"][0], layout["levels"]["dl"])

        # din and wen on vss, which leaves the data pull-down on as in a read
        driver = ports["write_driver"]
        box(top, "met2", shift, driver["wen"][1] - 0.16, shift + 0.32, driver["vss"][1] + 0.16)

        # sense amplifier held in reset
        if copy < last:
            amplifier = ports["sense_amp"]
            box(top, "met2", shift + 0.09, amplifier["vss"][1] - 0.16, shift + 0.41, amplifier["sae"][1] + 0.16)

        # trunks down to the lines that join the copies
        for index, x in enumerate(TRUNKS.values()):
            y = layout["bottom"] - 0.5 * (index + 1)
            box(top, "met1", shift + x - 0.16, y - 0.16, shift + x + 0.16, layout["bottom"])
            via(top, shift + x, y)

    # supplies joined below the copies
    for index, (name, x) in enumerate(TRUNKS.items()):
        y = layout["bottom"] - 0.5 * (index + 1)
        box(top, "met2", x - 0.16, y - 0.16, last * PERIPHERY_PITCH + x + 0.16, y + 0.16)
        label(top, "met2", name, x, y)
    return top, [bares[name] for name, _, _, _ in blocks if name != "precharge"]


# OUTPUT
def write(folder, top, others=()):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *others)
    library.write_gds(os.path.join(folder, f"{top.name}.gds"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    for flavour in FLAVOURS:
        write(args.out, bitcell(flavour))
    write(args.out, precharge("precharge", ("bl", "blb"), *PRECHARGE))
    write(args.out, precharge("dl_precharge", ("dl", "dlb"), *DL_PRECHARGE))
    write(args.out, mux_leg())
    write(args.out, write_driver())
    write(args.out, sense_amp())
    write(args.out, *sense_slice())
    write(args.out, *replica_load())
    write(args.out, *replica_periphery())
    write(args.out, *quad())


if __name__ == "__main__":
    main()
