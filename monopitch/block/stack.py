"""Rows and placement of the 32-bit slice stack."""

from dataclasses import dataclass, field

from monopitch.block.macros import BlockError
from monopitch.layout import template as tp

BITS = 32
TAP = "tap"
FILLS = ("fill_2", "fill_1")
TAP_REACH = 15000
ARRANGEMENTS = ("hybrid", "sixteen")
ADDERS = ("dbfa_1", "fa_1")

# Four inv_1 in parallel drive the 33 GATE_N pins of the result bank, because one inv_1 closed the bank too
# late at ff_n40C_1v95 and lost the stored sum to the fastest operand-to-SUM path.
RESULT_INVERTERS = tuple(f"result_inv{number}" for number in range(4))

# Every row has taps in the same three columns, at both ends and between the adder and the result latch,
# so that the power straps land on tap columns clear of every pin. A clock row lists the cells of its left
# stretch (under the operand latches and the adder) and of its right stretch (under the result latch).
# The hybrid has one clock row and sixteen has two, so that every dbfa_1 lower half sits on an N row.
CLOCK_ROWS = {
    "hybrid": ((("icg_a", "icg_b", "icg_sum", "clock_inv", "carry_tie"), RESULT_INVERTERS),),
    "sixteen": ((("icg_a", "icg_b", "carry_tie"), ()), (("icg_sum", "clock_inv"), RESULT_INVERTERS)),
}
TOP_ROW = ((), ("cout_latch",))


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict = field(default_factory=dict)


@dataclass
class Slot:
    """One stretch of a row: a placed instance, or the upper half of a double-height one below."""
    instance: Instance
    site: int
    sites: int
    upper: bool = False


@dataclass
class Row:
    index: int
    kind: str
    slots: list = field(default_factory=list)

    @property
    def orient(self):
        return "N" if self.index % 2 == 0 else "FS"


@dataclass
class Stack:
    arrangement: str
    width: int
    rows: list
    instances: list
    bit_rows: dict


def carry(bit):
    if bit == 0:
        return "carry_in"
    return f"c[{bit}]"


def stages(arrangement):
    """Adder cells and the bits that each one holds, from bit 0 up."""
    if arrangement == "hybrid":
        return [("fa_1", (0,))] + [("dbfa_1", (bit, bit + 1)) for bit in range(1, BITS - 1, 2)] + \
            [("fa_1", (BITS - 1,))]
    if arrangement == "sixteen":
        return [("dbfa_1", (bit, bit + 1)) for bit in range(0, BITS, 2)]
    raise BlockError(f"unknown arrangement {arrangement}: choose one of {', '.join(ARRANGEMENTS)}")


def clock_instances():
    """The three clock gates, the result clock's inverters and the carry-in tie."""
    return {
        "icg_a": Instance("icg_a", "icg_1", {"CLK": "CLK", "GATE": "EN_A", "GCLK": "gclk_a"}),
        "icg_b": Instance("icg_b", "icg_1", {"CLK": "CLK", "GATE": "EN_B", "GCLK": "gclk_b"}),
        "clock_inv": Instance("clock_inv", "inv_1", {"A": "CLK", "Y": "clk_n"}),
        "icg_sum": Instance("icg_sum", "icg_1", {"CLK": "clk_n", "GATE": "EN_SUM", "GCLK": "gclk_sum"}),
        "carry_tie": Instance("carry_tie", "tie", {"LO": "carry_in"}),
        "cout_latch": Instance("cout_latch", "dlxtn_1", {"D": f"c[{BITS}]", "GATE_N": "gclk_sum_n", "Q": "COUT"}),
        **{name: Instance(name, "inv_1", {"A": "gclk_sum", "Y": "gclk_sum_n"}) for name in RESULT_INVERTERS},
    }


def adder_instance(cell, bits):
    low = bits[0]
    if cell == "fa_1":
        return Instance(f"stage{low}", cell, {"A": f"a_q[{low}]", "B": f"b_q[{low}]", "CIN": carry(low),
                                              "COUT": carry(low + 1), "SUM": f"s[{low}]"})
    if cell == "dbfa_1":
        high = bits[1]
        return Instance(f"stage{low}", cell, {"A1": f"a_q[{high}]", "A0": f"a_q[{low}]", "B1": f"b_q[{high}]",
                                              "B0": f"b_q[{low}]", "CIN": carry(low), "COUT": carry(low + 2),
                                              "SUM1": f"s[{high}]", "SUM0": f"s[{low}]"})
    raise BlockError(f"unknown cell {cell}: the stack's adders are {', '.join(ADDERS)}")


def latch_instances(bit):
    return [
        Instance(f"bit{bit}_a", "dlxtp_1", {"D": f"A[{bit}]", "GATE": "gclk_a", "Q": f"a_q[{bit}]"}),
        Instance(f"bit{bit}_b", "dlxtp_1", {"D": f"B[{bit}]", "GATE": "gclk_b", "Q": f"b_q[{bit}]"}),
        Instance(f"bit{bit}_sum", "dlxtn_1", {"D": f"s[{bit}]", "GATE_N": "gclk_sum_n", "Q": f"SUM[{bit}]"}),
    ]


class RowFiller:
    """Slots of one row from left to right, with numbered taps and fill."""

    def __init__(self, macros, row, width):
        self.macros = macros
        self.row = row
        self.width = width
        self.site = 0
        self.taps = 0
        self.fills = 0

    def sites_of(self, cell):
        if cell not in self.macros:
            raise BlockError(f"unknown cell {cell}: no abstract was given for it")
        return self.macros[cell].sites

    def add(self, instance, upper=False, sites=None):
        sites = self.sites_of(instance.cell) if sites is None else sites
        self.row.slots.append(Slot(instance, self.site, sites, upper))
        self.site += sites

    def tap(self):
        self.add(Instance(f"tap_r{self.row.index}_{self.taps}", TAP))
        self.taps += 1

    def fill(self, sites):
        for cell in FILLS:
            step = self.sites_of(cell)
            while sites >= step:
                self.add(Instance(f"fill_r{self.row.index}_{self.fills}", cell))
                self.fills += 1
                sites -= step
        if sites:
            raise BlockError(f"row {self.row.index}: {sites} sites cannot be filled")

    def finish(self, what):
        if self.site > self.width:
            raise BlockError(f"{what} (row {self.row.index}) needs {self.site} sites, "
                             f"{self.site - self.width} more than the row's {self.width}")
        self.fill(self.width - self.site)


def stretches(macros):
    """Sites of the left stretch (two operand latches and the wider adder) and the right one (a result latch)."""
    for name in (TAP, "dlxtp_1", "dlxtn_1", *ADDERS):
        if name not in macros:
            raise BlockError(f"unknown cell {name}: no abstract was given for it")
    return 2 * macros["dlxtp_1"].sites + max(macros[name].sites for name in ADDERS), macros["dlxtn_1"].sites


def row_width(macros):
    """Sites of every row: three taps and both stretches."""
    return 3 * macros[TAP].sites + sum(stretches(macros))


def cell_row(macros, index, kind, cells, sides):
    """A row of listed cells in its two stretches, each filled up, with taps in the three tap columns."""
    row = Row(index, kind)
    filler = RowFiller(macros, row, row_width(macros))
    filler.tap()
    for side, names, width in zip(("left", "right"), sides, stretches(macros)):
        start = filler.site
        for name in names:
            if name not in cells:
                raise BlockError(f"unknown cell {name} in {kind} row {index}")
            filler.add(cells[name])
        used = filler.site - start
        if used > width:
            raise BlockError(f"{kind} row {index} needs {used} sites in its {side} stretch, "
                             f"{used - width} more than its {width}")
        filler.fill(width - used)
        filler.tap()
    return row


def build(arrangement, macros, clock_rows=None, top_row=TOP_ROW):
    """Rows, instances and placements of one arrangement; refuses any placement that breaks a rule."""
    plan = stages(arrangement)
    clock_rows = CLOCK_ROWS[arrangement] if clock_rows is None else clock_rows
    width = row_width(macros)
    left = stretches(macros)[0]
    clocks = clock_instances()
    rows = [cell_row(macros, index, "clock", clocks, sides) for index, sides in enumerate(clock_rows)]
    instances = [clocks[name] for sides in clock_rows for names in sides for name in names]
    base = len(rows)
    bit_rows = {bit: base + bit for bit in range(BITS)}

    # bit rows
    adders = {}
    for cell, bits in plan:
        instance = adder_instance(cell, bits)
        for position, bit in enumerate(bits):
            adders[bit] = (instance, position)
    for bit in range(BITS):
        row = Row(bit_rows[bit], "bit")
        filler = RowFiller(macros, row, width)
        operand_a, operand_b, result = latch_instances(bit)
        filler.tap()
        filler.add(operand_a)
        filler.add(operand_b)
        adder, position = adders[bit]

        # Centre a narrower adder in its slot, which puts fa_1's CIN (its site 14) over dbfa_1's COUT
        # (its site 19) at bit 31, so that the carry climbs straight up.
        margin = (left - 2 * macros["dlxtp_1"].sites - macros[adder.cell].sites) // 2
        filler.fill(margin)
        if position == 0:
            filler.add(adder)
            instances.append(adder)
            if macros[adder.cell].rows == 2 and row.orient != "N":
                raise BlockError(f"{arrangement}: {adder.name} ({adder.cell}) has its lower half on row "
                                 f"{row.index}, an FS row; a double-height cell needs an N row below an FS row")
        else:
            filler.add(adder, upper=True)
        filler.fill(left - (filler.site - macros[TAP].sites))
        filler.tap()
        filler.add(result)
        filler.tap()
        filler.finish(f"bit {bit}")
        instances += [operand_a, operand_b, result]
        rows.append(row)

    # the carry-out latch above bit 31
    rows.append(cell_row(macros, len(rows), "top", clocks, top_row))
    instances += [clocks[name] for names in top_row for name in names]

    # Refuse rows that leave a clock cell out or place one twice.
    listed = [name for sides in (*clock_rows, top_row) for names in sides for name in names]
    for name in clocks:
        if listed.count(name) != 1:
            raise BlockError(f"{arrangement}: {name} is placed {listed.count(name)} times, needs exactly once")

    for row in rows:
        check_taps(row)
    for row in rows:
        for slot in row.slots:
            if slot.instance.cell in (TAP, *FILLS):
                instances.append(slot.instance)
    return Stack(arrangement, width, rows, instances, bit_rows)


def check_taps(row):
    """Refuse a row in which any point of a cell with devices lies further than 15 um from a tap's centre.

    The reach is measured from the tap's centre, which lies within its diffusion, so it errs long. Within a
    cell the farthest point is one of its ends or the midpoint between two neighbouring taps.
    """
    centres = sorted((2 * slot.site + slot.sites) * tp.SITE_WIDTH / 2 for slot in row.slots
                     if slot.instance.cell == TAP)
    if not centres:
        raise BlockError(f"row {row.index} has no tap")
    midpoints = [(left + right) / 2 for left, right in zip(centres, centres[1:])]
    for slot in row.slots:
        if slot.instance.cell in (TAP, *FILLS):
            continue
        start, end = slot.site * tp.SITE_WIDTH, (slot.site + slot.sites) * tp.SITE_WIDTH
        points = [start, end] + [point for point in midpoints if start < point < end]
        reach = max(min(abs(point - centre) for centre in centres) for point in points)
        if reach > TAP_REACH:
            raise BlockError(f"row {row.index}: {slot.instance.name} reaches {reach / 1000:.2f} um "
                             f"from the nearest tap, more than {TAP_REACH / 1000:.0f} um")
