"""Strip plans and grid routing for multi-gate cells."""

import heapq
from dataclasses import dataclass, field

import klayout.db as db

from monopitch.layout import pcells
from monopitch.layout import template as tp

SUPPLY = {"n": "VGND", "p": "VPWR"}
HALF_LI = 85
HALF_LICON = pcells.LICON // 2
HALF_PAD = 135

# Gates sit on a 0.48 um grid, a strip break costs one grid step, and a crossing
# of the pad row sits 0.36 um from the nearest gate, so every feature lies on the
# 0.12 um routing grid.
PITCH = tp.CONTACTED_GATE_PITCH
STEP = PITCH // 2
CROSS = 360
END_CONTACT = pcells.GATE_HALF + pcells.LICON_TO_GATE + HALF_LICON

# met1 tracks in a row's own orientation, with their mcon landings
TRACKS = dict(zip((1, 2, 3, 4, 5), tp.FREE_MET1_TRACKS))
LANDING = {1: 495, 2: 865, 3: 1190, 4: 1515, 5: 1885}
LANE_HALF = 70
LANDING_X = HALF_LICON + pcells.MET1_ENCLOSE_END
LANDING_Y = HALF_LICON + pcells.MET1_ENCLOSE
VIA_X = pcells.VIA // 2 + pcells.VIA_MET_ENCLOSE_END
VIA_Y = pcells.VIA // 2 + pcells.VIA_MET_ENCLOSE
MET_SPACE = 140
FINE = 120
BUCKET = 480
EDGE = 70

# OpenROAD accepts a pin's contact only if a minimum met1 wire three widths long, with its end extension,
# can leave it; a column is as wide as the met2 of a via and reaches past the nearest met3 track.
ESCAPE = 3 * 2 * LANE_HALF + LANE_HALF
COLUMN_HALF = 130
COLUMN = 500

# met2 tracks over the shared rail of two rows, clear of the met1 tracks of both
MIDDLE = 150

# li1 bands
N_LI = (265, 595)
P_LI = (1785, 2115)
PAD_LI = (865, 1195)
JUMPER_LI = (1445, 1615)
PAD_REACH = {2: (780, 1195), 3: (865, 1275), 4: (865, 1600)}
LI_SPACE = 170


class PlanError(ValueError):
    pass


@dataclass
class Strip:
    """One diffusion run over gate slots, with the net of each node from left to right.

    cross gives, for the left and the right end, the bands that a li1 crossing of the pad row joins
    there: "np" from the n contact to the p contact, "nj" from the n contact to the p jumper band.
    inner gives the same for a node that spans an empty slot, by the slot's index.
    """
    kind: str
    first: int
    nodes: list
    width: int = 0
    open_ends: tuple = (False, False)
    cross: tuple = ("", "")
    inner: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.width:
            self.width = tp.NFET_MAX_FINGER if self.kind == "n" else tp.PFET_MAX_FINGER


@dataclass
class Row:
    """One row in its own N orientation: gate nets by grid slot (None for an empty slot) and strips.

    jumpers lists groups of x positions (gate pads, p contacts and crossings of one net) joined in li1
    along the band below the p contacts, joins lists pairs of x positions joined in li1 along the pad
    row, and lanes lists fixed met1 wires (net, track, xs).
    sides names the slots whose gate crosses only one diffusion ("n" or "p"); the other side's
    strip runs past such a slot as plain diffusion.
    """
    name: str
    gates: list
    strips: list
    base: int = 0
    flipped: bool = False
    start: int = 0
    jumpers: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    lanes: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)
    sides: dict = field(default_factory=dict)

    def y(self, value):
        return self.base + (tp.ROW_HEIGHT - value if self.flipped else value)

    def gate_x(self, slot):
        return slot_x(self.start, slot, self.extra)


def slot_x(start, slot, extra=None):
    """Gate centre of a slot, with the extra space given before any slots up to it."""
    return start + PITCH * slot + sum(space for before, space in (extra or {}).items() if before <= slot)


class Features:
    """li1 features that a router can land on, merged into terminals by the li1 that joins them."""

    def __init__(self):
        self.items = []
        self.parent = []

    def add(self, net, row, x, tracks, kind):
        self.items.append((net, row, x, tuple(tracks), kind))
        self.parent.append(len(self.parent))
        return len(self.items) - 1

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def union(self, a, b):
        if self.items[a][0] != self.items[b][0]:
            raise PlanError(f"li1 joins {self.items[a][0]} and {self.items[b][0]} at x = {self.items[a][2]} "
                            f"and {self.items[b][2]}")
        self.parent[self.find(a)] = self.find(b)

    def at(self, row, x, kinds=None):
        return [index for index, item in enumerate(self.items)
                if item[1] is row and item[2] == x and (kinds is None or item[4] in kinds)]


class Drawing:
    """Devices, pads and li1 of every row of one cell, and the features they leave for routing."""

    def __init__(self, canvas, rows):
        self.canvas = canvas
        self.rows = rows
        self.features = Features()
        count = {}
        for row in rows:
            for strip in row.strips:
                for net in strip.nodes:
                    count[net] = count.get(net, 0) + 1
            for net in row.gates:
                if net:
                    count[net] = count.get(net, 0) + 1
        self.count = count
        self.fixed = []

    def rect(self, row, layer, x0, y0, x1, y1):
        return self.canvas.rect(layer, x0, row.y(y0), x1, row.y(y1))

    def place(self, row, pcell, x, y, **params):
        if not row.flipped:
            return self.canvas.place(pcell, x, row.base + y, **params)
        pcells.CHECKS[pcell](params)
        pcells.library()
        variant = self.canvas.layout.create_cell(pcell, pcells.LIBRARY, params)
        self.canvas.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(db.Trans.M0, x, row.y(y))))
        return variant

    def wired(self, strip, index):
        net = strip.nodes[index]
        if (index == 0 and strip.open_ends[0]) or (index == len(strip.nodes) - 1 and strip.open_ends[1]):
            return False
        return net in SUPPLY.values() or self.count[net] > 1

    # devices and li1
    def devices(self):
        for row in self.rows:
            self.rect(row, "npc", 0, tp.NPC_BOTTOM, self.canvas.width, tp.NPC_TOP)
            for slot, net in enumerate(row.gates):
                if not net:
                    continue
                pad = row.gate_x(slot)
                self.rect(row, "poly", pad - HALF_PAD, PAD_LI[0], pad + HALF_PAD, PAD_LI[1])
                self.rect(row, "licon", pad - HALF_LICON, tp.POLY_CONTACT_BOTTOM, pad + HALF_LICON,
                          tp.POLY_CONTACT_TOP)
                self.rect(row, "li1", pad - HALF_LI, PAD_LI[0], pad + HALF_LI, PAD_LI[1])
                self.features.add(net, row, pad, (2, 3, 4), "pad")
            for strip in row.strips:
                self.strip(row, strip)
            for net, xs in row.jumpers:
                self.jumper(row, net, xs)
            for x0, x1 in row.joins:
                self.rect(row, "li1", min(x0, x1) - HALF_LI, PAD_LI[0], max(x0, x1) + HALF_LI, PAD_LI[1])
                a = self.features.at(row, x0, ("pad", "cross"))
                b = self.features.at(row, x1, ("pad", "cross"))
                if not a or not b:
                    raise PlanError(f"{row.name}: the join from {x0} to {x1} ends on no pad or crossing")
                self.features.union(a[0], b[0])
            for net, track, xs in row.lanes:
                self.lane(row, net, track, xs)

    def strip(self, row, strip):
        slots = [slot for slot in range(strip.first, len(row.gates))
                 if row.gates[slot] and row.sides.get(slot, strip.kind) == strip.kind][:len(strip.nodes) - 1]
        if len(slots) != len(strip.nodes) - 1 or slots[0] != strip.first:
            raise PlanError(f"{row.name}: strip at slot {strip.first} has no gate for every finger")
        gates = [row.gate_x(slot) for slot in slots]
        marks = "".join("c" if self.wired(strip, index) else "-" for index in range(len(strip.nodes)))
        left_end = pcells.LICON_TO_GATE + pcells.LICON + pcells.DIFF_ENCLOSE
        if marks[0] != "c":
            left_end = pcells.DIFF_PAST_GATE
        left = gates[0] - pcells.GATE_HALF - left_end
        params = {"w": strip.width / 1000, "l": 0.15, "fingers": len(gates),
                  "gaps": ",".join(f"{(b - a - tp.GATE_LENGTH) / 1000:.3f}" for a, b in zip(gates, gates[1:])),
                  "contacts": marks}
        if strip.kind == "n":
            params["poly_above"] = (PAD_LI[1] - tp.NDIFF_BOTTOM - strip.width) / 1000
            self.place(row, "nfet", left, tp.NDIFF_BOTTOM, **params)
        else:
            bottom = tp.PDIFF_TOP - strip.width
            params["poly_below"] = (bottom - PAD_LI[0]) / 1000
            self.place(row, "pfet", left, bottom, **params)
        low, high = N_LI if strip.kind == "n" else P_LI

        for index, net in enumerate(strip.nodes):
            if marks[index] != "c":
                continue
            if index == 0:
                x, drawn, side = gates[0] - STEP, gates[0] - END_CONTACT, 0
            elif index == len(strip.nodes) - 1:
                x, drawn, side = gates[-1] + STEP, gates[-1] + END_CONTACT, 1
            else:
                x = drawn = (gates[index - 1] + gates[index]) // 2
                side = None
            if net == SUPPLY[strip.kind]:
                if strip.kind == "n":
                    self.rect(row, "li1", drawn - HALF_LI, 0, drawn + HALF_LI, N_LI[1])
                else:
                    self.rect(row, "li1", drawn - HALF_LI, P_LI[0], drawn + HALF_LI, tp.ROW_HEIGHT)
                continue

            # widen an end contact to its crossing, or to the grid point beside it
            bands = strip.cross[side] if side is not None else ""
            gap = slots[index] - slots[index - 1] if 0 < index < len(strip.nodes) - 1 else 1
            if side is None and gap > 1:
                bands = strip.inner.get(slots[index - 1] + 1, "")
            if bands and strip.kind in bands:
                cross = x if side is None else (gates[0] - CROSS if side == 0 else gates[-1] + CROSS)
                self.rect(row, "li1", min(cross, drawn) - HALF_LI, low, max(cross, drawn) + HALF_LI, high)
                self.crossing(row, net, cross, bands, strip.kind)
                continue
            self.rect(row, "li1", min(x, drawn) - HALF_LI, low, max(x, drawn) + HALF_LI, high)
            self.features.add(net, row, x, (1,) if strip.kind == "n" else (5,), strip.kind)

    def crossing(self, row, net, x, bands, kind):
        """A li1 wire across the pad row at x; the p side of an "np" crossing merges with its n side."""
        found = self.features.at(row, x, ("cross",))
        if found:
            if self.features.items[found[0]][0] != net:
                raise PlanError(f"{row.name}: crossings of {self.features.items[found[0]][0]} and {net} at x = {x}")
            return
        low = N_LI[0]
        high = P_LI[1] if bands == "np" else JUMPER_LI[1]
        self.rect(row, "li1", x - HALF_LI, low, x + HALF_LI, high)
        tracks = (1, 2, 3, 4, 5) if bands == "np" else (1, 2, 3, 4)
        self.features.add(net, row, x, tracks, "cross")

    def jumper(self, row, net, xs):
        """Join gate pads, p contacts and crossings of one net in li1 along the band below the p contacts."""
        low, high = JUMPER_LI
        found = []
        for x in xs:
            hits = [index for index in self.features.at(row, x, ("pad", "p", "cross"))
                    if self.features.items[index][0] == net]
            if not hits:
                raise PlanError(f"{row.name}: jumper point x = {x} is on no gate pad, p contact or crossing of {net}")
            found.append(hits[0])
            kind = self.features.items[hits[0]][4]
            if kind == "p":
                self.rect(row, "li1", x - HALF_LI, low, x + HALF_LI, P_LI[1])
            elif kind == "pad":
                self.rect(row, "li1", x - HALF_LI, PAD_LI[0], x + HALF_LI, high)
        self.rect(row, "li1", min(xs) - HALF_LI, low, max(xs) + HALF_LI, high)
        for index in found[1:]:
            self.features.union(found[0], index)

    def lane(self, row, net, track, xs):
        """A fixed met1 wire on one track with a landing on the contact or crossing at every x."""
        hits = []
        for x in xs:
            found = [index for index in self.features.at(row, x, ("n", "p", "cross"))
                     if self.features.items[index][0] == net]
            found += [index for index, item in enumerate(self.features.items)
                      if item[0] == net and item[1] is row and item[4] == "cross" and abs(item[2] - x) <= CROSS - STEP]
            if not found:
                raise PlanError(f"{row.name}: lane point x = {x} of {net} is on no contact or crossing")
            hits.append(found[0])
            self.landing(row, x, track)
            self.fixed.append((1, self.landing_box(row, x, track), net))
        y = TRACKS[track]
        self.rect(row, "met1", min(xs), y - LANE_HALF, max(xs), y + LANE_HALF)
        self.fixed.append((1, (min(xs), row.y(y) - LANE_HALF, max(xs), row.y(y) + LANE_HALF), net))
        lane = self.features.add(net, row, min(xs), (track,), "lane")
        self.features.items[lane] = (net, row, (min(xs), max(xs)), (track,), "lane")
        for index in hits:
            self.features.union(lane, index)

    def landing_box(self, row, x, track):
        y = row.y(LANDING[track])
        return (x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y)

    # metal
    def landing(self, row, x, track):
        y = row.y(LANDING[track])
        self.canvas.place("via_row", x - LANDING_X, y - HALF_LICON, pair="li1-met1", length=2 * LANDING_X / 1000)

    def via(self, row, x, track):
        y = row.y(TRACKS[track])
        self.canvas.place("via_row", x - VIA_X, y - pcells.VIA // 2, pair="met1-met2", length=2 * VIA_X / 1000)

    def pad_reach(self, row, x, track):
        low, high = PAD_REACH[track]
        self.rect(row, "li1", x - HALF_LI, low, x + HALF_LI, high)


class Grid:
    """Routing nodes over the rows of one cell, with the metal of every routed net as rectangles.

    A node is (column, level, layer): column i lies at x = origin + FINE * i, level g counts the met1
    tracks from the bottom of the cell over every row, and layer is 1 (met1) or 2 (met2). A move is
    allowed when its new metal keeps 0.14 um from the metal of every other net.
    """

    def __init__(self, rows, origin, columns, width):
        self.rows = rows
        self.origin = origin
        self.columns = columns
        self.width = width
        self.levels = []
        for row in rows:
            order = (5, 4, 3, 2, 1) if row.flipped else (1, 2, 3, 4, 5)
            if self.levels and row.flipped:
                self.levels += [(None, row.base - MIDDLE), (None, row.base + MIDDLE)]
            self.levels += [(row, track) for track in order]
        self.shapes = {1: {}, 2: {}}
        self.owned = {}
        self.history = {}
        self.penalty = 1

    def x(self, column):
        return self.origin + FINE * column

    def y(self, level):
        row, track = self.levels[level]
        return track if row is None else row.y(TRACKS[track])

    def column(self, x):
        offset = x - self.origin
        if offset % FINE:
            raise PlanError(f"x = {x} nm is off the routing grid")
        return offset // FINE

    def level(self, row, track):
        return self.levels.index((row, track))

    # metal of moves and pads
    def lane(self, a, b, level):
        """A wire along a level, with square ends so that every turn is a full corner."""
        y = self.y(level)
        return (min(self.x(a), self.x(b)) - LANE_HALF, y - LANE_HALF, max(self.x(a), self.x(b)) + LANE_HALF,
                y + LANE_HALF)

    def line(self, column, a, b):
        x = self.x(column)
        return (x - LANE_HALF, min(self.y(a), self.y(b)) - LANE_HALF, x + LANE_HALF,
                max(self.y(a), self.y(b)) + LANE_HALF)

    def via_pad(self, column, level):
        x, y = self.x(column), self.y(level)
        return (x - VIA_X, y - VIA_Y, x + VIA_X, y + VIA_Y)

    def landing_pad(self, column, level):
        row, track = self.levels[level]
        x, y = self.x(column), row.y(LANDING[track])
        return (x - LANDING_X, y - LANDING_Y, x + LANDING_X, y + LANDING_Y)

    # spacing
    def buckets(self, box):
        return range(box[0] // BUCKET - 1, box[2] // BUCKET + 2)

    def clear(self, layer, box, net):
        return self.clashes(layer, box, net) == 0

    def clashes(self, layer, box, net):
        """Other nets' shapes closer than met1.2 or met2.2: None if one of them is fixed."""
        if box[0] < EDGE or box[2] > self.width - EDGE:
            return None
        count = 0
        table = self.shapes[layer]
        for bucket in self.buckets(box):
            for other, owner, fixed in table.get(bucket, ()):
                if owner != net and too_close(box, other):
                    if fixed:
                        return None
                    count += 1 + self.history.get(self.spot(layer, other), 0)
        return count

    def add(self, layer, box, net, fixed=False):
        for bucket in self.buckets(box)[1:-1]:
            self.shapes[layer].setdefault(bucket, []).append((box, net, fixed))
        if not fixed:
            self.owned.setdefault(net, []).append((layer, box))

    def spot(self, layer, box):
        return layer, (box[0] + box[2]) // (2 * FINE), (box[1] + box[3]) // 340

    def rip(self, net):
        for layer, box in self.owned.pop(net, []):
            for bucket in self.buckets(box)[1:-1]:
                self.shapes[layer][bucket] = [item for item in self.shapes[layer][bucket]
                                              if not (item[1] == net and not item[2])]

    def violations(self):
        """Routed shapes of different nets that break the spacing rule, as (net, layer, box)."""
        found = set()
        for layer in (1, 2):
            table = self.shapes[layer]
            for items in table.values():
                for box, net, fixed in items:
                    if fixed:
                        continue
                    for bucket in self.buckets(box):
                        for other, owner, _ in table.get(bucket, ()):
                            if owner != net and too_close(box, other):
                                found.add((net, layer, box))
                                found.add((owner, layer, other))
        return found

    def neighbours(self, node):
        column, level, layer = node
        if self.levels[level][0] is None:
            for step in (-1, 1):
                near = level + step
                yield (column, near, 2), 2, (2, self.line(column, level, near))
                yield (column + step, level, 2), 2, (2, self.lane(column, column + step, level))
            return
        if layer == 1:
            for step in (-1, 1):
                yield (column + step, level, 1), 1, (1, self.lane(column, column + step, level))
            yield (column, level, 2), 4, None
        else:
            yield (column, level, 1), 4, None
            for step in (-1, 1):
                near = level + step
                if 0 <= near < len(self.levels):
                    yield (column, near, 2), 2, (2, self.line(column, level, near))
                yield (column + step, level, 2), 2, (2, self.lane(column, column + step, level))

    def via_cost(self, column, level, net):
        pad = self.via_pad(column, level)
        first, second = self.clashes(1, pad, net), self.clashes(2, pad, net)
        if first is None or second is None:
            return None
        return first + second

    def route(self, net, sources, targets):
        """Cheapest path from any source node to any target node, clashes with routed metal costing extra."""
        queue = [(0, source, None) for source in sources]
        came = {}
        seen = set()
        while queue:
            cost, node, parent = heapq.heappop(queue)
            if node in seen:
                continue
            seen.add(node)
            came[node] = parent
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for nxt, step, metal in self.neighbours(node):
                if nxt in seen or not 0 <= nxt[0] < self.columns:
                    continue
                if metal is None:
                    extra = self.via_cost(node[0], node[1], net)
                else:
                    extra = self.clashes(metal[0], metal[1], net)
                if extra is None:
                    continue
                heapq.heappush(queue, (cost + step + extra * self.penalty, nxt, node))
        return None

    def commit(self, net, path):
        """Record the metal of a found path and return its vias."""
        vias = []
        for a, b in zip(path, path[1:]):
            if a[2] != b[2]:
                pad = self.via_pad(a[0], a[1])
                self.add(1, pad, net)
                self.add(2, pad, net)
                vias.append((a[0], a[1]))
            elif a[1] == b[1]:
                self.add(a[2], self.lane(a[0], b[0], a[1]), net)
            else:
                self.add(2, self.line(a[0], a[1], b[1]), net)
        return vias


def too_close(box, other):
    """Whether two rectangles on one metal are closer than met1.2 and met2.2 allow."""
    dx = max(box[0] - other[2], other[0] - box[2])
    dy = max(box[1] - other[3], other[1] - box[3])
    return max(dx, dy) < MET_SPACE


def jumper_spans(row):
    return [(min(xs) - HALF_LI, max(xs) + HALF_LI, net) for net, xs in row.jumpers]


class Group(list):
    """Alternative landing nodes of one terminal, with the kind of each."""

    def __init__(self, nodes=(), kinds=None):
        super().__init__(nodes)
        self.kinds = kinds or {}


def terminals(drawing, grid, gate_tracks):
    """Landing candidates of every terminal, by net, from the li1 features of the drawing."""
    features = drawing.features
    groups = {}
    for index, (net, row, x, tracks, kind) in enumerate(features.items):
        root = features.find(index)
        group = groups.setdefault((net, root), Group())
        spans = jumper_spans(row)
        if kind == "lane":
            level = grid.level(row, tracks[0])
            for column in range(grid.column(x[0]), grid.column(x[1]) + 1):
                group.append((column, level, 1))
                group.kinds[(column, level, 1)] = "lane"
            continue
        allowed = tracks
        if kind == "pad":
            allowed = gate_tracks.get(net, gate_tracks.get("*", (3, 2)))
        for track in allowed:
            if track not in tracks:
                continue
            if track == 4 and any(low - LI_SPACE - HALF_LI < x < high + LI_SPACE + HALF_LI and owner != net
                                  for low, high, owner in spans):
                continue
            node = (grid.column(x), grid.level(row, track), 1)
            group.append(node)
            group.kinds[node] = kind
    found = {}
    for (net, _), group in groups.items():
        if net in SUPPLY.values() or not group:
            continue
        found.setdefault(net, []).append(group)
    return found


def route_cell(drawing, order, gate_tracks, rounds=40, prefer=None):
    """Route every net of a drawing, draw its metal and return that metal by net and layer.

    Every round routes each net again with the others' metal in place, clashes costing a penalty that
    grows from round to round, until no two nets clash; a fixed count of rounds keeps the result a
    function of the plan alone. prefer gives, by net, x positions whose landings are tried first.
    """
    prefer = prefer or {}
    canvas = drawing.canvas
    origin = drawing.rows[0].start % FINE
    grid = Grid(drawing.rows, origin, (canvas.width - origin) // FINE + 1, canvas.width)
    for layer, box, net in drawing.fixed:
        grid.add(layer, box, net, fixed=True)
    nets = {net: groups for net, groups in terminals(drawing, grid, gate_tracks).items() if len(groups) > 1}
    names = [net for net in order if net in nets] + sorted(net for net in nets if net not in order)

    # fix one landing per terminal, pads before crossings
    chosen = {}
    for kinds in (("pad",), ("n", "p"), ("cross",)):
        for net in names:
            for index, group in enumerate(nets[net]):
                if (net, index) in chosen or not any(group.kinds.get(node) in kinds for node in group):
                    continue
                if any(group.kinds.get(node) == "lane" for node in group):
                    chosen[(net, index)] = [node for node in group if group.kinds.get(node) == "lane"]
                    continue
                wanted = prefer.get(net, [])
                ranked = sorted(group, key=lambda node: wanted.index(grid.x(node[0])) if grid.x(node[0]) in wanted
                                else len(wanted))
                node = next((node for node in ranked
                             if grid.clear(1, grid.landing_pad(node[0], node[1]), net)), None)
                if node is None:
                    raise PlanError(f"{net}: no free landing among {group}")
                grid.add(1, grid.landing_pad(node[0], node[1]), net, fixed=True)
                chosen[(net, index)] = [node]
        for net in names:
            for index, group in enumerate(nets[net]):
                if (net, index) not in chosen and all(group.kinds.get(node) == "lane" for node in group):
                    chosen[(net, index)] = list(group)

    routed = {}
    troubled = set(names)
    for round_number in range(rounds):
        grid.penalty = 1 + 4 * round_number
        for net in names:
            if net not in troubled:
                continue
            grid.rip(net)
            routed[net] = route_net(grid, net, [chosen[(net, index)] for index in range(len(nets[net]))])
        clashes = grid.violations()
        if not clashes:
            return draw_routes(drawing, grid, nets, routed)
        troubled = {net for net, _, _ in clashes}
        for _, layer, box in clashes:
            spot = grid.spot(layer, box)
            grid.history[spot] = grid.history.get(spot, 0) + 1
    raise PlanError(f"routing left clashes between {', '.join(sorted(troubled))} after {rounds} rounds")


def route_net(grid, net, terminals):
    """Join the terminals of one net, each a list of nodes any of which will do."""
    landings = {node for nodes in terminals if len(nodes) == 1 for node in nodes}
    nodes, vias = set(), set()
    tree = set(terminals[0])
    pending = [set(item) for item in terminals[1:]]
    while pending:
        targets = set().union(*pending)
        path = grid.route(net, tree, targets)
        if path is None:
            raise PlanError(f"{net}: no path to {len(pending)} more terminals past fixed metal")
        reached = next(item for item in pending if path[-1] in item)
        pending.remove(reached)
        vias.update(grid.commit(net, path))
        nodes.update(path)
        tree.update(path)
        tree.update(reached)
    return nodes, vias, landings


def draw_routes(drawing, grid, nets, routed):
    """Draw each net's metal, with gaps and notches under met1.2 and met2.2 within the net filled."""
    canvas = drawing.canvas
    close = MET_SPACE // 2
    drawn = {}
    for net, (nodes, vias, landings) in routed.items():
        metal = {1: db.Region(), 2: db.Region()}

        # lanes on either metal and met2 wires across levels
        for layer in (1, 2):
            by_level = {}
            for column, level, node_layer in nodes:
                if node_layer == layer:
                    by_level.setdefault(level, []).append(column)
            for level, cols in by_level.items():
                for first, last in runs(sorted(cols)):
                    if first != last:
                        metal[layer].insert(db.Box(*grid.lane(first, last, level)))
        by_column = {}
        for column, level, layer in nodes:
            if layer == 2:
                by_column.setdefault(column, []).append(level)
        for column, levels in by_column.items():
            for first, last in runs(sorted(levels)):
                if first != last:
                    metal[2].insert(db.Box(*grid.line(column, first, last)))

        # cuts, and their pads
        for column, level in vias:
            row, track = grid.levels[level]
            drawing.via(row, grid.x(column), track)
            pad = db.Box(*grid.via_pad(column, level))
            metal[1].insert(pad)
            metal[2].insert(pad)
        for node in landings:
            column, level, _ = node
            row, track = grid.levels[level]
            drawing.landing(row, grid.x(column), track)
            metal[1].insert(db.Box(*grid.landing_pad(column, level)))
            if any(group.kinds.get(node) == "pad" for group in nets[net]) and track in PAD_REACH:
                drawing.pad_reach(row, grid.x(column), track)
        drawn[net] = {}
        for layer, name in ((1, "met1"), (2, "met2")):
            closed = metal[layer].merged().sized(close).sized(-close)
            canvas.cell.shapes(canvas.layer(name)).insert(closed)
            drawn[net][layer] = closed
    return drawn


def runs(values):
    """Consecutive runs of sorted integers as (first, last)."""
    found = []
    for value in values:
        if found and value == found[-1][1] + 1:
            found[-1][1] = value
        else:
            found.append([value, value])
    return [tuple(item) for item in found]


# pins
BANDS = {"pad": PAD_LI, "n": N_LI, "p": P_LI, "jumper": JUMPER_LI, "cross": (N_LI[0], P_LI[1])}


def reserve_access(drawing, rows_by_name, pins):
    """Keep the metal of every pin's access contacts clear of other nets while the cell is routed.

    A pin that names access tracks gets a contact on its vertical track at each of them from the
    block's router, which accepts the contact only if a minimum wire three widths long can leave it
    along the track. The landing and that wire, east or west as named, are held for the pin's net
    before the cell's own nets are routed. A pin that also names "column" holds met2 on its vertical
    track, as wide as a via's met2, from COLUMN below its lowest access contact to COLUMN above its
    highest, so that the block's router can leave it upwards through met2 to a met3 track.
    """
    for row_name, net, _, track, _, *access in pins:
        row = rows_by_name[row_name]
        heights = []
        for level, side in access_tracks(access):
            y = row.y(TRACKS[level])
            heights.append(y)
            west = track - (ESCAPE if side == "west" else LANDING_X)
            east = track + (ESCAPE if side == "east" else LANDING_X)
            drawing.fixed.append((1, (track - LANDING_X, y - LANDING_Y, track + LANDING_X, y + LANDING_Y), net))
            drawing.fixed.append((1, (west, y - LANE_HALF, east, y + LANE_HALF), net))
        if access and "column" in access[0]:
            if not heights:
                raise PlanError(f"{net}: a column needs an access track")
            drawing.fixed.append((2, (track - COLUMN_HALF, min(heights) - COLUMN, track + COLUMN_HALF,
                                      max(heights) + COLUMN), net))


def access_tracks(access):
    """The (track, side) pairs of a pin's optional access item."""
    found = []
    for item in (access[0] if access else ()):
        if item == "column":
            continue
        if not isinstance(item, tuple) or len(item) != 2 or item[0] not in TRACKS or item[1] not in ("east", "west"):
            raise PlanError(f"access {item} names no free track and side")
        found.append(item)
    return found


def draw_pins(canvas, rows_by_name, metal, pins):
    """Widen each pin's feature in li1 over its vertical track and make the net's met1 part of its port.

    pins lists (row name, net, feature x, track x, band), band naming the li1 band of the feature, with
    an optional sixth item, the (met1 track, side) pairs whose access contacts the pin's li1 must cover
    (see reserve_access).
    """
    for row_name, net, feature, track, band, *access in pins:
        row = rows_by_name[row_name]
        low, high = BANDS[band]
        y0, y1 = sorted((row.y(low), row.y(high)))
        canvas.rect("li1", min(feature, track) - HALF_LI, y0, max(feature, track) + HALF_LI, y1)

        # stretch the pin over the contacts of its access tracks and over its own contacts
        for level, _ in access_tracks(access):
            y = row.y(TRACKS[level])
            y0, y1 = min(y0, y - HALF_LICON), max(y1, y + HALF_LICON)
        port = metal.get(net, {}).get(1) or db.Region()
        landings = db.Region()
        contacts, moved = snap_contacts(canvas, db.Box(track - HALF_LI, y0, track + HALF_LI, y1), track)
        for contact in contacts:
            y0, y1 = min(y0, contact.bottom), max(y1, contact.top)
            landing = contact.enlarged(pcells.MET1_ENCLOSE_END, pcells.MET1_ENCLOSE)
            canvas.rect("met1", landing.left, landing.bottom, landing.right, landing.top)
            landings.insert(landing)
        port = (port + landings).merged()
        canvas.pin(net, "li1", track - HALF_LI, y0, track + HALF_LI, y1)
        met1_port(canvas, net, port)
        if moved:
            check_spacing(canvas, net, track, db.Region(moved).sized(pcells.MET1_ENCLOSE_END) +
                          db.Region(db.Box(track - HALF_LI, y0, track + HALF_LI, y1)))

        # the met1 around the pin's own contacts is part of the port, where the router's contact lands
        labelled = [shape.text.trans.disp.to_p() for shape in canvas.cell.shapes(canvas.layer("met1.label")).each()
                    if shape.is_text() and shape.text_string == net]
        for polygon in port.interacting(landings).each():
            if not any(polygon.inside(point) for point in labelled):
                y = landings.interacting(db.Region(polygon)).bbox().center().y
                canvas.label(net, "met1.label", track, y)


def snap_contacts(canvas, strip, track):
    """Move the cell's own contacts in a pin's li1 strip onto the strip's vertical track; return all of them.

    The block's router lands its contact on the track. A contact of the cell less than one contact wide
    beside it would overlap it (mcon.1), so each one moves sideways onto the track, with li1 under it
    and a met1 landing around it, and the router's contact then lands on it exactly.
    """
    half = pcells.MCON // 2
    layer = canvas.layer("mcon")
    found = [item.shape().bbox().transformed(item.trans())
             for item in canvas.cell.begin_shapes_rec_overlapping(layer, strip).each()]
    if all(box.center().x == track for box in found):
        return found, []
    canvas.cell.flatten(True)
    contacts, moved = [], []
    for shape in list(canvas.cell.shapes(layer).each_overlapping(strip)):
        box = shape.bbox()
        if box.width() != pcells.MCON or box.height() != pcells.MCON:
            raise PlanError(f"{canvas.name}: contact {box} in the pin at x = {track} is not one mcon")
        if box.center().x != track:
            box = db.Box(track - half, box.bottom, track + half, box.top)
            shape.box = box
            canvas.rect("li1", box.left, box.bottom, box.right, box.top)
            moved.append(box)
        contacts.append(box)
    return contacts, moved


def check_spacing(canvas, net, track, changed):
    """Refuse a snap whose moved contact, landing or stretched li1 comes too near other shapes.

    The cell router drew its metal before the snap, so nothing else keeps the moved shapes clear.
    """
    window = changed.bbox().enlarged(1000, 1000)
    for name, space in (("mcon", pcells.MCON_SPACE), ("li1", LI_SPACE), ("met1", MET_SPACE)):
        shapes = db.Region(canvas.cell.begin_shapes_rec_touching(canvas.layer(name), window)).merged()
        near = changed.sized(space)
        for pair in shapes.space_check(space, False, db.Metrics.Euclidian).each():
            if near.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty():
                continue
            raise PlanError(f"{canvas.name}: moving {net}'s contact onto x = {track} leaves {name} "
                            f"{pair.distance()} nm apart at {pair.bbox().center()}, under {space}")


def lane_port(canvas, row, net, track, start, end):
    """Stretch a lane of the net along its track from start to end and make the lane part of the port.

    A lane that ends beside a pin's access contact would leave a gap under met1.2 to the router's landing
    there, so it runs on to the landing's far edge instead.
    """
    y = row.y(TRACKS[track])
    canvas.rect("met1", min(start, end), y - LANE_HALF, max(start, end), y + LANE_HALF)
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("met1"))).merged()
    met1_port(canvas, net, metal.interacting(db.Region(db.Box(start - 1, y - 1, start + 1, y + 1))))


def met1_port(canvas, net, region):
    """Make the net's met1 part of its port, labelled where a vertical track crosses a wire of it."""
    if region is None or region.is_empty():
        return
    canvas.cell.shapes(canvas.layer("met1.pin")).insert(region)
    for polygon in region.each():
        box = polygon.bbox()
        for track in range(box.left // tp.SITE_WIDTH, box.right // tp.SITE_WIDTH + 1):
            x = tp.vertical_track(track)
            y = box.center().y
            if polygon.inside(db.Point(x, y)):
                canvas.label(net, "met1.label", x, y)
                return
