"""Layout generator for the dovik_12t row."""

import functools
import itertools
import math
from dataclasses import dataclass, field
from typing import NamedTuple

from . import template as T
from ..cell import transistors
from .geometry import Layout
from .primitives import PAD_HALF, RoomError, contact_stack, fold, mcon_row, poly_contact
from .rules import RULES, half_space

R = RULES

# derived pitches
CONTACT = R["licon.1"]
GATE = R["poly.1a"]
GATE_TO_CONTACT = R["licon.11"]
CONTACTED_PITCH = GATE + 2 * GATE_TO_CONTACT + CONTACT            # 430
SERIES_PITCH = GATE + R["poly.2"]                                  # 360
# rounded up to 10 nm so that the contact column between the gates stays on the 5 nm grid
STEP_PITCH = -(-(GATE + R["poly.7"] + R["poly.4"]) // 10) * 10      # 480
END_EXTENSION = GATE // 2 + GATE_TO_CONTACT + CONTACT + R["licon.5a"]   # 340
LI_HALF = R["li.1"] // 2

# vertical plan
LI_RAIL_LOW = T.RAIL_LI_WIDTH // 2
LI_RAIL_HIGH = T.HEIGHT - T.RAIL_LI_WIDTH // 2
PAD_LICON = T.POLY_CONTACT_ROW
PIN_TRACK_Y = T.H_TRACK_OFFSET + 4 * T.TRACK_PITCH                 # 1530
PAD_LI = (PIN_TRACK_Y - CONTACT // 2, PAD_LICON[1] + R["li.5"])     # 1445 to 1800
N_LI_TOP = PAD_LI[0] - R["li.3"]                                   # 1275
P_LI_BOTTOM = PAD_LI[1] + R["li.3"]                                # 1970
STRAP = R["li.1"]
# farthest a poly pad, or the track its pin covers, may sit from the middle of its gates
PAD_REACH = 320
NPC_STRIP = (PAD_LICON[0] - R["npc.enclosure"], PAD_LICON[1] + R["npc.enclosure"])
PAD_PITCH = 2 * PAD_HALF + R["poly.2"]                              # 480
# nearest a pad centre may sit to another input's gate line
PAD_TO_LINE = PAD_HALF + R["poly.2"] + GATE // 2                    # 420

# met1 bridge of an output over the pad row: mcon landings on the gap-side straps
BRIDGE_HALF = R["ct.1"] // 2 + R["m1.4"]                           # 115
BRIDGE_END = R["ct.1"] // 2 + R["m1.5"]                            # 145 past an mcon centre
# half the long side of the router's li-to-met1 via (sky130 L1M1_PR, 0.29 um by 0.23 um)
ACCESS_HALF = R["ct.1"] // 2 + R["m1.5"]
BRIDGE_CLEAR = ACCESS_HALF + R["m1.2"] + BRIDGE_HALF                # 400


class LayoutError(Exception):
    pass


class GapItem(NamedTuple):
    """A pad, bar or link in the gap row: its net, the x of its pad or bar, its li and poly spans."""
    kind: str
    net: str
    x: int
    li: tuple
    poly: tuple = None
    pad: int = None


@dataclass
class Row:
    kind: str                 # "n" or "p"
    nets: list                # net of each node column
    widths: list              # finger width of each gate column, nm
    align: str = "rail"       # diffusion against the rail side or the gap side
    contacted: list = field(default_factory=list)


@dataclass
class Plan:
    gates: list               # input of each gate column
    nrow: Row
    prow: Row


# ordering

def _edges(devices):
    return [(d.gate, d.drain, d.source, int(round(d.w * 1000)), d.fingers) for d in devices]


def _trails(edges, labels):
    """Every trail through all devices whose gate sequence is `labels`, as node and width lists.

    A device with several fingers is folded, so it takes as many gate columns in a row.
    """
    results = []

    def walk(node, used, nodes, widths, position):
        if position == len(labels):
            results.append((list(nodes), list(widths)))
            return
        for index, (gate, a, b, width, fingers) in enumerate(edges):
            if index in used or gate != labels[position]:
                continue
            for start, other in ((a, b), (b, a)):
                if node is not None and start != node:
                    continue
                folded = fold(start, other, fingers)
                used.add(index)
                added = folded if node is None else folded[1:]
                nodes.extend(added)
                widths.extend([width] * fingers)
                walk(folded[-1], used, nodes, widths, position + 1)
                del widths[len(widths) - fingers:]
                del nodes[len(nodes) - len(added):]
                used.discard(index)
    walk(None, set(), [], [], 0)
    return results


def plans(cell):
    devices = transistors(cell)
    nedges = _edges([d for d in devices if d.kind == "n"])
    pedges = _edges([d for d in devices if d.kind == "p"])
    if sorted((e[0], e[4]) for e in nedges) != sorted((e[0], e[4]) for e in pedges):
        raise LayoutError(f"{cell.name}: every input needs the same fingers in the pull-down and pull-up")
    seen = set()
    for labels in sorted(set(itertools.permutations([e[0] for e in nedges]))):
        for nnodes, nwidths in _trails(nedges, labels):
            for pnodes, pwidths in _trails(pedges, labels):
                columns = [g for label in labels for g in [label] * next(e[4] for e in nedges if e[0] == label)]
                key = (tuple(columns), tuple(nnodes), tuple(pnodes), tuple(nwidths), tuple(pwidths))
                if key in seen:
                    continue
                seen.add(key)
                yield Plan(columns, Row("n", nnodes, nwidths), Row("p", pnodes, pwidths))


# one attempt

ALIGNS = [(n, p) for n in ("rail", "center", "gap") for p in ("rail", "center", "gap")]


class Attempt:
    def __init__(self, cell, plan, sites, offset):
        self.cell = cell
        self.plan = plan
        self.sites = sites
        self.offset = offset
        self.width = T.cell_width(sites)
        self.outputs = list(cell.outputs)
        # nets that run across the gap on an li bar: the output and every internal stage net
        self.internal = [item.net for item in cell.stages]
        self.bars = self.outputs + self.internal
        self.layout = Layout(cell.full_name, self.width, T.HEIGHT)
        self.row_y = {}
        self.bridged = set()
        self.landing = {}

    # columns

    def columns(self):
        plan = self.plan
        count = len(plan.gates)
        for row in (plan.nrow, plan.prow):
            row.contacted = [self.needs_contact(row, i) for i in range(count + 1)]
        gate_x = [self.offset + END_EXTENSION]
        for i in range(1, count):
            contacted = plan.nrow.contacted[i] or plan.prow.contacted[i]
            pitch = CONTACTED_PITCH if contacted else SERIES_PITCH
            if plan.nrow.widths[i - 1] != plan.nrow.widths[i] or plan.prow.widths[i - 1] != plan.prow.widths[i]:
                pitch = max(pitch, STEP_PITCH)
            gate_x.append(gate_x[-1] + pitch)
        gate_x = self.stretch(gate_x)
        node_x = [gate_x[0] - END_EXTENSION + R["licon.5a"] + CONTACT // 2]
        node_x += [(gate_x[i - 1] + gate_x[i]) // 2 for i in range(1, count)]
        node_x.append(gate_x[-1] + END_EXTENSION - R["licon.5a"] - CONTACT // 2)
        self.gate_x = gate_x
        self.node_x = node_x
        self.diff_x = (gate_x[0] - END_EXTENSION, gate_x[-1] + END_EXTENSION)
        if self.diff_x[1] > self.width - half_space("difftap.3"):
            raise LayoutError("diffusion does not fit")

    def stretch(self, gate_x):
        """Widen a gate pitch where the input pads cannot keep their pitch in the contact row.

        Pads sit in gate order, each as far left as its left neighbours allow. A pad that comes closer
        than PAD_TO_LINE to the next input's gate line pushes that line and everything right of it.
        Inputs whose gate columns interleave are left to the gap-row search.
        """
        gates = self.plan.gates
        spans = []
        for net in self.cell.inputs:
            columns = [i for i, g in enumerate(gates) if g == net]
            if not columns:
                continue
            if columns != list(range(columns[0], columns[-1] + 1)):
                return gate_x
            spans.append((columns[0], columns[-1]))
        spans.sort()
        gate_x = list(gate_x)
        pad = None
        for k, (first, last) in enumerate(spans):
            middle = (gate_x[first] + gate_x[last]) // 2
            low = middle - PAD_REACH
            if k:
                low = max(low, pad + PAD_PITCH, gate_x[spans[k - 1][1]] + PAD_TO_LINE)
            pad = low
            if k + 1 < len(spans):
                following = spans[k + 1][0]
                short = pad - (gate_x[following] - PAD_TO_LINE)
                if short > 0:
                    short = -(-short // 10) * 10
                    gate_x[following:] = [x + short for x in gate_x[following:]]
        return gate_x

    def needs_contact(self, row, i):
        net = row.nets[i]
        if net in T.SUPPLIES or net in self.bars:
            return True
        return row.nets.count(net) > 1 or i in (0, len(row.nets) - 1)

    # vertical ranges of each device

    def device_y(self, row, width):
        if row.kind == "n":
            low, high = T.NBAND
        else:
            low, high = T.PBAND
        if width > high - low:
            raise LayoutError("finger over its band")
        if row.align == "center":
            middle = (low + high) // 2
            bottom = (middle - width // 2) // 5 * 5
            return (bottom, bottom + width)
        toward_low = (row.kind == "n") == (row.align == "rail")
        return (low, low + width) if toward_low else (high - width, high)

    # straps

    def straps(self, row, bars=True):
        """Nets of the row with more than one contacted column, as x intervals; without bars, only the nets
        whose straps no gap-row placement moves."""
        rail_net = T.GROUND if row.kind == "n" else T.POWER
        spans = {}
        for i, net in enumerate(row.nets):
            if not row.contacted[i] or net == rail_net or (not bars and net in self.bars):
                continue
            spans.setdefault(net, []).append(self.node_x[i])
        result = {}
        for net, xs in spans.items():
            if net in self.bridged:
                xs = xs + [self.landing[net][row.kind]]
            elif net in self.bars:
                xs = xs + [self.bar_x[net]]
            if max(xs) - min(xs) > LI_HALF or len(self.node_columns(row, net)) > 1:
                result[net] = (min(xs), max(xs))
        return result

    def node_columns(self, row, net):
        return [i for i, n in enumerate(row.nets) if n == net and row.contacted[i]]

    def strap_side(self, row, net):
        if net in self.bars:
            return "gap"
        return "gap" if row.align == "rail" else "rail"

    def strap_y(self, row, side):
        if row.kind == "n":
            if side == "gap":
                return (N_LI_TOP - STRAP, N_LI_TOP)
            low = LI_RAIL_LOW + R["li.3"]
            return (low, low + STRAP)
        if side == "gap":
            return (P_LI_BOTTOM, P_LI_BOTTOM + STRAP)
        high = LI_RAIL_HIGH - R["li.3"]
        return (high - STRAP, high)

    # gap row

    def place_gap(self, bridges=False):
        """Pads, output bars and internal links along the gap row, left to right, nearest their gates first.

        An internal net takes a link: its pad's li runs sideways to its own bar, so the gates it drives
        and the drains that drive it meet in the gap. With bridges, the outputs leave the row and cross
        it on met1 instead, clear of every input pin's access.
        """
        pads = []
        for net in self.cell.inputs:
            lines = [self.gate_x[i] for i, g in enumerate(self.plan.gates) if g == net]
            pads.append((net, tuple(lines)))
        pads.sort(key=lambda pad: min(pad[1]))
        bars = []
        for net in self.bars:
            if bridges and net in self.outputs:
                continue
            cols = [self.node_x[i] for row in (self.plan.nrow, self.plan.prow)
                    for i in self.node_columns(row, net)]
            lines = [self.gate_x[i] for i, g in enumerate(self.plan.gates) if g == net]
            bars.append(("link" if net in self.internal else "bar", net, tuple(cols), tuple(lines)))
        tracks = T.v_tracks(self.width)
        lines_all = list(zip(self.gate_x, self.plan.gates))
        li_edge = (half_space("li.3"), self.width - half_space("li.3"))
        poly_edge = (half_space("poly.2"), self.width - half_space("poly.2"))

        def pad_positions(net, anchors):
            """Pad centres within reach of the gates, with the poly that joins them to the gates."""
            low, high = min(anchors), max(anchors)
            for shift in range(-PAD_REACH, PAD_REACH + 5, 5):
                xp = (low + high) // 2 + shift
                poly = (min(xp - PAD_HALF, low - GATE // 2), max(xp + PAD_HALF, high + GATE // 2))
                if poly[0] < poly_edge[0] or poly[1] > poly_edge[1]:
                    continue
                if any(g != net and gap_between(poly, (x - GATE // 2, x + GATE // 2)) < R["poly.2"]
                       for x, g in lines_all):
                    continue
                yield abs(shift), xp, poly

        @functools.cache
        def pad_candidates(net, anchors):
            found = []
            for cost, xp, poly in pad_positions(net, anchors):
                for t in tracks:
                    if abs(t - xp) > PAD_REACH:
                        continue
                    li = (min(xp, t) - LI_HALF, max(xp, t) + LI_HALF)
                    if li[0] < li_edge[0] or li[1] > li_edge[1]:
                        continue
                    found.append((cost + abs(t - xp), GapItem("pad", net, xp, li, poly)))
            found.sort(key=lambda c: (c[0], c[1].x))
            return [c[1] for c in found]

        @functools.cache
        def clear(net, x):
            """A bar at x whose gap-side straps pass no contact of another bar's net."""
            for row in (self.plan.nrow, self.plan.prow):
                xs = [self.node_x[i] for i in self.node_columns(row, net)] + [x]
                span = (min(xs) - LI_HALF, max(xs) + LI_HALF)
                for other in self.bars:
                    if other != net and any(gap_between(span, (self.node_x[i] - LI_HALF, self.node_x[i] + LI_HALF))
                                            < R["li.3"] for i in self.node_columns(row, other)):
                        return False
            return True

        @functools.cache
        def bar_candidates(net, anchors):
            found = []
            for x in range(li_edge[0] + LI_HALF, li_edge[1] - LI_HALF + 5, 5):
                if not clear(net, x):
                    continue
                found.append((min(abs(x - a) for a in anchors), GapItem("bar", net, x, (x - LI_HALF, x + LI_HALF))))
            found.sort(key=lambda c: (c[0], c[1].x))
            return [c[1] for c in found]

        @functools.cache
        def link_candidates(net, anchors, lines):
            found = []
            bars = [x for x in range(li_edge[0] + LI_HALF, li_edge[1] - LI_HALF + 5, 5) if clear(net, x)]
            for cost, xp, poly in pad_positions(net, lines):
                for x in bars:
                    li = (min(xp, x) - LI_HALF, max(xp, x) + LI_HALF)
                    found.append((cost + min(abs(x - a) for a in anchors) + abs(x - xp),
                                  GapItem("link", net, x, li, poly, xp)))
            found.sort(key=lambda c: (c[0], c[1].x, c[1].pad))
            return [c[1] for c in found]

        solutions = []
        for order in self.gap_orders(pads, bars):
            lists = []
            for item in order:
                if item[0] == "pad":
                    lists.append(pad_candidates(*item[1:]))
                elif item[0] == "bar":
                    lists.append(bar_candidates(*item[1:3]))
                else:
                    lists.append(link_candidates(*item[1:]))
            # A rest of the row that failed from some left edges fails from any edges further right.
            failed = [[] for _ in lists]

            def search(index, li_right, poly_right):
                if index == len(lists):
                    return []
                if any(li <= li_right and poly <= poly_right for li, poly in failed[index]):
                    return None
                for cand in lists[index]:
                    if cand.li[0] - li_right < R["li.3"]:
                        continue
                    if cand.poly and cand.poly[0] - poly_right < R["poly.2"]:
                        continue
                    rest = search(index + 1, cand.li[1], cand.poly[1] if cand.poly else poly_right)
                    if rest is not None:
                        return [cand] + rest
                failed[index] = [(li, poly) for li, poly in failed[index] if li < li_right or poly < poly_right]
                failed[index].append((li_right, poly_right))
                return None

            placed = search(0, -10**6, -10**6)
            if placed:
                cost = sum(abs(c.x - (sum(o[2]) / len(o[2]))) for c, o in zip(placed, order))
                if bridges:
                    spans = self.bridge_spans(placed, li_edge)
                    if spans is None:
                        continue
                    cost += spans[0]
                    placed = placed + spans[1]
                solutions.append((cost, len(solutions), placed))
        if not solutions:
            raise LayoutError("gap row does not fit" + (" with a met1 bridge" if bridges else ""))
        return [placed for _, _, placed in sorted(solutions)]

    def bridge_spans(self, placed, li_edge):
        """A met1 bridge for every output, nearest its contacts, kept off the inputs' access points.

        The bridge crosses the gap at x and lands in the nfet row there, on the output's strap or centred on its
        lone contact. In the pfet row it lands on its strap at x or jogs along the band to the nearest contact,
        since met1 there is far from every pin.
        """
        pins = [pin_track(self.width, c.li, c.x) for c in placed if c.kind == "pad"]
        low = max(li_edge[0] + LI_HALF, half_space("m1.2") + BRIDGE_HALF)
        high = min(li_edge[1] - LI_HALF, self.width - half_space("m1.2") - BRIDGE_HALF)
        cost = 0
        found = []
        for net in self.outputs:
            ncols = [self.node_x[i] for i in self.node_columns(self.plan.nrow, net)]
            pcols = [self.node_x[i] for i in self.node_columns(self.plan.prow, net)]
            if not ncols or not pcols:
                return None
            choices = []
            for x in range(low, high + 5, 5):
                if any(abs(x - t) < BRIDGE_CLEAR for t in pins):
                    continue
                if not (min(ncols) <= x <= max(ncols) if len(ncols) > 1 else x == ncols[0]):
                    continue
                landing = x if len(pcols) > 1 and min(pcols) <= x <= max(pcols) else min(pcols, key=lambda c: (abs(c - x), c))
                choices.append((abs(landing - x), x, landing))
            if not choices:
                return None
            jog, x, landing = min(choices)
            cost += jog
            found.append(GapItem("bridge", net, x, (x - LI_HALF, x + LI_HALF), pad=landing))
        return cost, found

    def gap_orders(self, pads, bars):
        """Pads keep their gate order; each bar or link may sit in any slot between them."""
        orders = [[("pad",) + pad for pad in pads]]
        for bar in bars:
            grown = []
            for order in orders:
                for slot in range(len(order) + 1):
                    grown.append(order[:slot] + [bar] + order[slot:])
            orders = grown
        return orders

    # drawing

    def build(self, aligns=ALIGNS, bridges=False):
        self.columns()
        bridged = set(self.outputs) if bridges else set()
        for net in bridged:
            if not self.pin_room(net):
                raise LayoutError(f"output {net} covers no track crossing")
        aligns = [pair for pair in aligns if not self.blocked(pair, bridged)]
        if not aligns:
            raise LayoutError("every alignment blocks a contact with a strap")
        solutions = self.place_gap(bridges)
        errors = []
        for nalign, palign in aligns:
            for placed in solutions:
                self.plan.nrow.align, self.plan.prow.align = nalign, palign
                self.layout = Layout(self.cell.full_name, self.width, T.HEIGHT)
                self.gap_items = placed
                self.bar_x = {c.net: c.x for c in placed if c.kind in ("bar", "link", "bridge")}
                self.bridged = {c.net for c in placed if c.kind == "bridge"}
                self.landing = {c.net: {"n": c.x, "p": c.pad} for c in placed if c.kind == "bridge"}
                try:
                    return self.draw()
                except LayoutError as error:
                    errors.append(str(error))
        raise LayoutError(errors[0] if errors else "nothing tried")

    def draw(self):
        self.draw_frame()
        nstraps = self.straps(self.plan.nrow)
        pstraps = self.straps(self.plan.prow)
        self.check_blocking(self.plan.nrow, nstraps)
        self.check_blocking(self.plan.prow, pstraps)
        attach = {}
        for row, straps in ((self.plan.nrow, nstraps), (self.plan.prow, pstraps)):
            self.draw_row(row, straps, attach)
        self.draw_gates()
        self.draw_gap(attach)
        return self.layout

    def pin_room(self, net):
        """Whether a bridged output's li can cover a track crossing for its pin: a contact column on a track,
        or its nfet-row strap, which lies on a horizontal track, across one. A bridge adds no li of its own."""
        tracks = T.v_tracks(self.width)
        columns = {row.kind: [self.node_x[i] for i in self.node_columns(row, net)]
                   for row in (self.plan.nrow, self.plan.prow)}
        if any(x in tracks for xs in columns.values() for x in xs):
            return True
        strap = columns["n"]
        return len(strap) > 1 and any(min(strap) <= t <= max(strap) for t in tracks)

    def blocked(self, aligns, bridged):
        """Whether the straps of nets other than bars block a contact or each other at these alignments,
        which no placement of the gap row can mend."""
        self.bar_x, self.bridged = {}, set(bridged)
        try:
            for row, align in zip((self.plan.nrow, self.plan.prow), aligns):
                row.align = align
                self.check_blocking(row, self.straps(row, bars=False))
        except LayoutError:
            return True
        return False

    def check_blocking(self, row, straps):
        rail_net = T.GROUND if row.kind == "n" else T.POWER
        for net, (x0, x1) in straps.items():
            side = self.strap_side(row, net)
            span = (x0 - LI_HALF, x1 + LI_HALF)
            for i, other in enumerate(row.nets):
                if other == net or not row.contacted[i]:
                    continue
                x = self.node_x[i]
                if gap_between(span, (x - LI_HALF, x + LI_HALF)) >= R["li.3"]:
                    continue
                if side == "rail" and other == rail_net:
                    raise LayoutError("supply blocked by a strap")
                # a bridge lands on its own contact column, under the strap
                if side == "gap" and other in self.bars and other not in self.bridged:
                    raise LayoutError("output blocked by a strap")
            for other, (o0, o1) in straps.items():
                if other != net and self.strap_side(row, other) == side and \
                        gap_between(span, (o0 - LI_HALF, o1 + LI_HALF)) < R["li.3"]:
                    raise LayoutError("straps overlap")
            for bar_net, bx in self.bar_x.items():
                if bar_net != net and bar_net not in self.bridged and side == "gap" and \
                        gap_between(span, (bx - LI_HALF, bx + LI_HALF)) < R["li.3"]:
                    raise LayoutError("bar crosses a strap")

    def draw_frame(self):
        draw_frame(self.layout, self.width)

    def draw_row(self, row, straps, attach):
        layout = self.layout
        count = len(self.plan.gates)
        rail_net = T.GROUND if row.kind == "n" else T.POWER
        ys = [self.device_y(row, w) for w in row.widths]
        self.row_y[row.kind] = ys

        # diffusion
        for i in range(count):
            left = self.diff_x[0] if i == 0 else self.node_x[i]
            right = self.diff_x[1] if i == count - 1 else self.node_x[i + 1]
            if i > 0 and row.widths[i - 1] != row.widths[i]:
                left = self.step_x(i - 1, i, row)
            if i < count - 1 and row.widths[i] != row.widths[i + 1]:
                right = self.step_x(i, i + 1, row)
            layout.add("diff", left, ys[i][0], right, ys[i][1])

        # contacts
        strap_rects = {}
        for net, (x0, x1) in straps.items():
            y0, y1 = self.strap_y(row, self.strap_side(row, net))
            strap_rects[net] = (x0 - LI_HALF, y0, x1 + LI_HALF, y1)
        for i, net in enumerate(row.nets):
            if not row.contacted[i]:
                continue
            x = self.node_x[i]
            neighbours = [ys[j] for j in (i - 1, i) if 0 <= j < count]
            low = max(y[0] for y in neighbours) + R["licon.5c"]
            high = min(y[1] for y in neighbours) - R["licon.5c"]
            if row.kind == "n":
                high = min(high, N_LI_TOP - R["li.5"])
                if net != rail_net:
                    low = max(low, LI_RAIL_LOW + R["li.3"] + R["li.5"])
            else:
                low = max(low, P_LI_BOTTOM + R["li.5"])
                if net != rail_net:
                    high = min(high, LI_RAIL_HIGH - R["li.3"] - R["li.5"])
            for other, rect in strap_rects.items():
                if other == net or not (rect[0] - R["li.3"] < x + LI_HALF and x - LI_HALF < rect[2] + R["li.3"]):
                    continue
                if rect[1] > (low + high) / 2:
                    high = min(high, rect[1] - R["li.3"] - R["li.5"])
                else:
                    low = max(low, rect[3] + R["li.3"] + R["li.5"])
            anchor = "middle"
            if net == rail_net:
                anchor = "low" if row.kind == "n" else "high"
            try:
                li_low, li_high = contact_stack(layout, x, low, high, anchor)
            except RoomError:
                raise LayoutError(f"no room for a contact on {net}") from None
            if net == rail_net:
                if row.kind == "n":
                    li_low = 0
                else:
                    li_high = T.HEIGHT
            if net in strap_rects:
                rect = strap_rects[net]
                li_low, li_high = min(li_low, rect[1]), max(li_high, rect[3])
            layout.add("li", x - LI_HALF, li_low, x + LI_HALF, li_high, net=net)
            attach.setdefault(net, {}).setdefault(row.kind, []).append((x, li_low, li_high))
        for net, rect in strap_rects.items():
            layout.add("li", *rect, net=net)
            attach.setdefault(net, {}).setdefault(row.kind + "strap", []).append(rect)

    def step_x(self, left, right, row):
        wide_left = row.widths[left] > row.widths[right]
        if wide_left:
            return self.gate_x[left] + GATE // 2 + R["poly.7"]
        return self.gate_x[right] - GATE // 2 - R["poly.7"]

    def draw_gates(self):
        layout = self.layout
        nys = self.row_y["n"]
        pys = self.row_y["p"]
        for i, x in enumerate(self.gate_x):
            layout.add("poly", x - GATE // 2, nys[i][0] - R["poly.8"], x + GATE // 2, pys[i][1] + R["poly.8"])

    def draw_gap(self, attach):
        layout = self.layout
        for kind, net, xp, li, poly, pad in self.gap_items:
            if kind == "link":
                lines = [x for x, g in zip(self.gate_x, self.plan.gates) if g == net]
                poly_contact(layout, pad, PAD_LICON, (min(lines) - GATE // 2, max(lines) + GATE // 2), net)
                layout.add("li", li[0], PAD_LI[0], li[1], PAD_LI[1], net=net)
            if kind == "pad":
                lines = [x for x, g in zip(self.gate_x, self.plan.gates) if g == net]
                poly_contact(layout, xp, PAD_LICON, (min(lines) - GATE // 2, max(lines) + GATE // 2), net)
                layout.add("li", li[0], PAD_LI[0], li[1], PAD_LI[1], net=net)
                track = pin_track(self.width, li, xp)
                half = R["ct.1"] // 2
                layout.pin(net, "li", track - half, PIN_TRACK_Y - half, track + half, PIN_TRACK_Y + half)
                continue
            ends = attach.get(net, {})
            if kind == "bridge":
                self.draw_bridge(net, xp, pad, ends)
                continue
            low = self.bar_end(ends, "n", xp)
            high = self.bar_end(ends, "p", xp)
            layout.add("li", xp - LI_HALF, low, xp + LI_HALF, high, net=net)
        for net in self.outputs:
            self.output_pin(net)

    def output_pin(self, net):
        """The output pin is the first li shape of the net that holds an mcon on a track crossing."""
        half = R["ct.1"] // 2
        for rect in self.layout.nets[net]:
            if rect.layer != "li":
                continue
            for x in T.v_tracks(self.width):
                for y in T.h_tracks()[1:-1]:
                    if rect.x0 <= x - half and x + half <= rect.x1 and rect.y0 <= y - half and y + half <= rect.y1:
                        self.layout.pin(net, "li", x - half, y - half, x + half, y + half, direction="OUTPUT")
                        return
        raise LayoutError(f"output {net} covers no track crossing")

    def draw_bridge(self, net, x, landing, ends):
        """mcons on the net's li at both ends of the gap, joined by met1 over the pad row."""
        half = R["ct.1"] // 2
        low = self.bar_end(ends, "n", x)
        high = self.bar_end(ends, "p", landing)
        self.layout.add("mcon", x - half, low, x + half, low + 2 * half)
        self.layout.add("mcon", landing - half, high - 2 * half, landing + half, high)
        top = high - half + (BRIDGE_END if landing == x else BRIDGE_HALF)
        self.layout.add("met1", x - BRIDGE_HALF, low + half - BRIDGE_END, x + BRIDGE_HALF, top, net=net)
        if landing != x:
            self.layout.add("met1", min(x - BRIDGE_HALF, landing - BRIDGE_END), high - half - BRIDGE_HALF,
                            max(x + BRIDGE_HALF, landing + BRIDGE_END), high - half + BRIDGE_HALF, net=net)

    def bar_end(self, ends, kind, x):
        straps = ends.get(kind + "strap", [])
        for rect in straps:
            if rect[0] <= x - LI_HALF and x + LI_HALF <= rect[2]:
                return rect[1] if kind == "n" else rect[3]
        for cx, low, high in ends.get(kind, []):
            if abs(cx - x) <= LI_HALF:
                return high - STRAP if kind == "n" else low + STRAP
        raise LayoutError(f"output bar at {x} reaches nothing in the {kind} row")


def pin_track(width, li, x):
    """The vertical track that an input pad's pin covers: inside its li, nearest the pad."""
    return min(T.v_tracks(width), key=lambda t: (not li[0] + LI_HALF <= t <= li[1] - LI_HALF, abs(t - x)))


def gap_between(a, b):
    return max(a[0], b[0]) - min(a[1], b[1])


def draw_frame(layout, width, npc=True):
    """Boundary, wells, implants, the npc strip, rails and the well pins that every cell but the tap shares."""
    h = T.HEIGHT
    layout.add("boundary", 0, 0, width, h)
    layout.add("areaid.sc", 0, 0, width, h)
    layout.add("nwell", 0, T.WELL_EDGE, width, h + T.WELL_OVERHANG)
    layout.add("nsdm", 0, -T.IMPLANT_OVERHANG, width, T.WELL_EDGE)
    layout.add("lvtn", 0, -T.IMPLANT_OVERHANG, width, T.WELL_EDGE)
    layout.add("psdm", 0, T.WELL_EDGE, width, h + T.IMPLANT_OVERHANG)
    if npc:
        layout.add("npc", 0, NPC_STRIP[0], width, NPC_STRIP[1])
    draw_rails(layout, width)
    layout.pin(T.NWELL_PIN, "nwell", 145, LI_RAIL_HIGH, 315, LI_RAIL_HIGH + T.RAIL_LI_WIDTH, use="POWER", direction="INOUT")
    layout.pin(T.PWELL_PIN, "pwell", 145, -LI_RAIL_LOW, 315, LI_RAIL_LOW, use="GROUND", direction="INOUT")


def draw_rails(layout, width):
    half = T.RAIL_M1_WIDTH // 2
    for net, y in ((T.GROUND, 0), (T.POWER, T.HEIGHT)):
        layout.add("met1", 0, y - half, width, y + half, net=net)
        layout.add("li", 0, y - T.RAIL_LI_WIDTH // 2, width, y + T.RAIL_LI_WIDTH // 2, net=net)
        mcon_row(layout, y, T.v_tracks(width))
        use = "GROUND" if net == T.GROUND else "POWER"
        layout.pin(net, "met1", 0, y - half, width, y + half, use=use, direction="INOUT")


def generate(cell):
    if cell.kind == "tap":
        return generate_tap(cell)
    if cell.kind == "fill":
        return generate_fill(cell)
    if cell.kind == "tie":
        return generate_tie(cell)
    best = None
    errors = []
    all_plans = list(plans(cell))
    if not all_plans:
        raise LayoutError(f"{cell.name}: the pull-down and pull-up share no gate order")
    least = {id(plan): least_sites(cell, plan) for plan in all_plans}
    first = min(least.values())
    # At each width the outputs cross the gap on li bars if any plan allows, else on met1 bridges.
    for sites in range(first, first + 3):
        for bridges in (False, True):
            for plan in all_plans:
                if least[id(plan)] > sites:
                    continue
                for offset in range(half_space("difftap.3"), half_space("difftap.3") + T.SITE_WIDTH, 5):
                    attempt = Attempt(cell, Plan(plan.gates, Row("n", plan.nrow.nets, plan.nrow.widths),
                                                 Row("p", plan.prow.nets, plan.prow.widths)), sites, offset)
                    try:
                        layout = attempt.build(bridges=bridges)
                    except LayoutError as error:
                        errors.append(str(error))
                        continue
                    if best is None or li_area(layout) < best[0]:
                        best = (li_area(layout), layout)
                    break
            if best:
                return best[1]
    reasons = sorted(set(errors))
    raise LayoutError(f"{cell.name}: no layout fits ({'; '.join(reasons[:6])})")


def least_sites(cell, plan):
    """Sites that the diffusion of a plan needs with its gate pitches and edge spacing."""
    attempt = Attempt(cell, plan, 10**6, half_space("difftap.3"))
    attempt.columns()
    length = attempt.diff_x[1] - attempt.diff_x[0] + 2 * half_space("difftap.3")
    return math.ceil(length / T.SITE_WIDTH)


def li_area(layout):
    return sum(r.width * r.height for r in layout.rects if r.layer == "li")


def generate_tap(cell):
    width = T.SITE_WIDTH
    layout = Layout(cell.full_name, width, T.HEIGHT)
    h = T.HEIGHT
    layout.add("boundary", 0, 0, width, h)
    layout.add("areaid.sc", 0, 0, width, h)
    # the well runs past both side edges so that the well tap is enclosed at the end of a row
    layout.add("nwell", -T.WELL_OVERHANG, T.WELL_EDGE, width + T.WELL_OVERHANG, h + T.WELL_OVERHANG)
    layout.add("lvtn", 0, -T.IMPLANT_OVERHANG, width, T.WELL_EDGE)
    draw_rails(layout, width)
    x0, x1 = 145, 315

    # substrate tap
    ptap = (330, 760)
    enclosure = R["nsd.5a"]
    layout.add("tap", x0, ptap[0], x1, ptap[1])
    layout.add("psdm", 0, T.IMPLANT_OVERHANG, width, ptap[1] + enclosure)
    layout.add("nsdm", 0, -T.IMPLANT_OVERHANG, width, T.IMPLANT_OVERHANG)
    layout.add("nsdm", 0, ptap[1] + enclosure, width, T.WELL_EDGE)
    middle = (ptap[0] + ptap[1]) // 2 // 5 * 5
    layout.add("licon", x0, middle - CONTACT // 2, x1, middle + CONTACT // 2)
    layout.add("li", x0, 0, x1, middle + CONTACT // 2 + R["li.5"], net=T.GROUND)

    # well tap
    ntap = (3300, 3720)
    layout.add("tap", x0, ntap[0], x1, ntap[1])
    layout.add("nsdm", 0, ntap[0] - enclosure, width, h - T.IMPLANT_OVERHANG)
    layout.add("psdm", 0, T.WELL_EDGE, width, ntap[0] - enclosure)
    layout.add("psdm", 0, h - T.IMPLANT_OVERHANG, width, h + T.IMPLANT_OVERHANG)
    middle = (ntap[0] + ntap[1]) // 2 // 5 * 5
    layout.add("licon", x0, middle - CONTACT // 2, x1, middle + CONTACT // 2)
    layout.add("li", x0, middle - CONTACT // 2 - R["li.5"], x1, h, net=T.POWER)
    return layout


def generate_fill(cell):
    width = T.cell_width(cell.sites)
    layout = Layout(cell.full_name, width, T.HEIGHT)
    draw_frame(layout, width, npc=False)
    return layout


# tie cell plan, x in nm: the nfet gate, the shared column of the LO and HI drains, the pfet gate,
# and the poly pads of HI (over the nfet gate) and LO (beyond the pfet gate)
TIE_SITES = 3
TIE_NGATE = 475
TIE_DRAIN = TIE_NGATE + CONTACTED_PITCH // 2
TIE_PGATE = TIE_NGATE + CONTACTED_PITCH
TIE_HI_PAD = TIE_NGATE
TIE_LO_PAD = TIE_DRAIN + LI_HALF + R["li.3"] + LI_HALF + 5


def generate_tie(cell):
    """HI and LO from one nfet and one pfet whose gates each hang on the other's drain."""
    width = T.cell_width(TIE_SITES)
    layout = Layout(cell.full_name, width, T.HEIGHT)
    draw_frame(layout, width)
    nfet, pfet = transistors(cell)
    n_width, p_width = nfet.w_nm, pfet.w_nm
    n_y = (T.NBAND[0], T.NBAND[0] + n_width)
    p_y = (T.PBAND[0], T.PBAND[0] + p_width)
    if n_y[1] > T.NBAND[1] or p_y[1] > T.PBAND[1]:
        raise LayoutError(f"{cell.name}: a tie device is wider than its band")

    # diffusion and gates
    layout.add("diff", TIE_NGATE - END_EXTENSION, n_y[0], TIE_NGATE + END_EXTENSION, n_y[1])
    layout.add("diff", TIE_PGATE - END_EXTENSION, p_y[0], TIE_PGATE + END_EXTENSION, p_y[1])
    if TIE_NGATE - END_EXTENSION < half_space("difftap.3") or TIE_PGATE + END_EXTENSION > width - half_space("difftap.3"):
        raise LayoutError(f"{cell.name}: diffusion does not fit")
    layout.add("poly", TIE_NGATE - GATE // 2, n_y[0] - R["poly.8"], TIE_NGATE + GATE // 2, PAD_LICON[0] - R["licon.8a"])
    layout.add("poly", TIE_PGATE - GATE // 2, PAD_LICON[1] + R["licon.8a"], TIE_PGATE + GATE // 2, p_y[1] + R["poly.8"])
    hi_pad = poly_contact(layout, TIE_HI_PAD, PAD_LICON, (TIE_NGATE - GATE // 2, TIE_NGATE + GATE // 2), "HI")
    lo_pad = poly_contact(layout, TIE_LO_PAD, PAD_LICON, (TIE_PGATE - GATE // 2, TIE_PGATE + GATE // 2), "LO")

    # source and drain contacts
    n_contacts = (n_y[0] + R["licon.5c"], n_y[1] - R["licon.5c"])
    p_contacts = (p_y[0] + R["licon.5c"], p_y[1] - R["licon.5c"])
    source = TIE_NGATE - CONTACTED_PITCH // 2
    low, high = contact_stack(layout, source, *n_contacts, anchor="low")
    layout.add("li", source - LI_HALF, 0, source + LI_HALF, high, net=T.GROUND)
    supply = TIE_PGATE + CONTACTED_PITCH // 2
    low, high = contact_stack(layout, supply, *p_contacts, anchor="high")
    layout.add("li", supply - LI_HALF, low, supply + LI_HALF, T.HEIGHT, net=T.POWER)
    lo_low, _ = contact_stack(layout, TIE_DRAIN, *n_contacts)
    _, hi_high = contact_stack(layout, TIE_DRAIN, *p_contacts)

    # LO: drain column up to the strap under the gap, across and up to its pad
    strap = (N_LI_TOP - STRAP, N_LI_TOP)
    layout.add("li", TIE_DRAIN - LI_HALF, lo_low, TIE_DRAIN + LI_HALF, strap[1], net="LO")
    layout.add("li", TIE_DRAIN - LI_HALF, strap[0], TIE_LO_PAD + LI_HALF, strap[1], net="LO")
    layout.add("li", TIE_LO_PAD - LI_HALF, strap[0], TIE_LO_PAD + LI_HALF, PAD_LI[1], net="LO")
    layout.add("li", lo_pad[0], PAD_LI[0], lo_pad[2], PAD_LI[1], net="LO")

    # HI: its pad, across the top of the pad row and up the drain column
    top = (PAD_LI[1] - STRAP, PAD_LI[1])
    layout.add("li", hi_pad[0], PAD_LI[0], hi_pad[2], PAD_LI[1], net="HI")
    layout.add("li", TIE_HI_PAD - LI_HALF, top[0], TIE_DRAIN + LI_HALF, top[1], net="HI")
    layout.add("li", TIE_DRAIN - LI_HALF, top[0], TIE_DRAIN + LI_HALF, hi_high, net="HI")

    # pins on track crossings
    half = R["ct.1"] // 2
    for net, y in (("LO", T.h_tracks()[3]), ("HI", T.h_tracks()[5])):
        layout.pin(net, "li", TIE_DRAIN - half, y - half, TIE_DRAIN + half, y + half, direction="OUTPUT")
    return layout
