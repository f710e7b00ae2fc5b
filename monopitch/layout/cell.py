"""Cell canvas on the row template."""

import klayout.db as db

from monopitch.layout import pcells
from monopitch.layout import template as tp

# layers clipped to the outline, so that abutting cells join them without overhang
CLIPPED = ("nwell", "nsdm", "psdm", "hvtp", "npc", "areaid.sc")


class Canvas:
    """One cell: template rails, wells and implants, then devices and wiring."""

    def __init__(self, name, sites, rows=1):
        self.name = name
        self.sites = sites
        self.rows = rows
        self.width = sites * tp.SITE_WIDTH
        self.height = rows * tp.ROW_HEIGHT
        self.layout = db.Layout()
        self.layout.dbu = tp.DBU_UM
        self.cell = self.layout.create_cell(name)
        self.rails = []
        self.extra = []

    def layer(self, name):
        return self.layout.layer(*tp.LAYERS[name])

    def rect(self, name, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if not tp.on_grid(value):
                raise ValueError(f"{self.name}: {name} edge {value} nm is off the {tp.GRID} nm grid")
        shape = pcells.box(x0, y0, x1, y1)
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def overhang(self, name, x0, y0, x1, y1):
        """A shape of a clipped layer that may reach past the outline."""
        self.extra.append((name, pcells.box(x0, y0, x1, y1)))

    def place(self, pcell, x, y, **params):
        return pcells.place(self.cell, pcell, x, y, **params)

    def label(self, text, name, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, text, metal, x0, y0, x1, y1, label_x=None):
        """Draw a pin shape on li1, met1 or met2 and label it at its centre, or at label_x."""
        shape = self.rect(metal, x0, y0, x1, y1)
        self.rect(metal + ".pin", x0, y0, x1, y1)
        self.label(text, metal + ".label", (x0 + x1) // 2 if label_x is None else label_x, (y0 + y1) // 2)
        return shape

    # template
    def row_template(self, row=0, flipped=False, pwell=True, nwell=True, implants=True, hvtp=True):
        """Rails, wells, implants and markers of one row; a flipped row has VPWR at its bottom."""
        base = row * tp.ROW_HEIGHT

        def y(value):
            return base + (tp.ROW_HEIGHT - value if flipped else value)

        if nwell:
            self.rect("nwell", 0, y(tp.NWELL_BOTTOM), self.width, y(tp.ROW_HEIGHT))
        if nwell and hvtp:
            self.rect("hvtp", 0, y(tp.NWELL_BOTTOM), self.width, y(tp.ROW_HEIGHT))
        if implants:
            self.rect("nsdm", 0, y(0), self.width, y(tp.NSDM_TOP))
            self.rect("psdm", 0, y(tp.PSDM_BOTTOM), self.width, y(tp.ROW_HEIGHT))

            # Reach past both rails, so that every cell and the tap share one implant band on each rail.
            self.overhang("nsdm", 0, y(0), self.width, y(-tp.IMPLANT_PAST_RAIL))
            self.overhang("psdm", 0, y(tp.ROW_HEIGHT), self.width, y(tp.ROW_HEIGHT + tp.IMPLANT_PAST_RAIL))
        self.rect("areaid.sc", 0, y(0), self.width, y(tp.ROW_HEIGHT))
        self.rail("VGND", y(0))
        self.rail("VPWR", y(tp.ROW_HEIGHT))
        if pwell:
            self.label("VNB", "pwell.label", tp.SITE_WIDTH // 2, y(tp.NDIFF_BOTTOM // 2 + 40))
        if nwell:
            self.label("VPB", "nwell.label", tp.SITE_WIDTH // 2, y((tp.NWELL_BOTTOM + tp.ROW_HEIGHT) // 2))

    def rail(self, net, centre):
        half, li_half = tp.RAIL_WIDTH // 2, tp.LI_RAIL_WIDTH // 2
        self.rect("li1", 0, centre - li_half, self.width, centre + li_half)
        for site in range(self.sites):
            x = tp.vertical_track(site) - pcells.MCON // 2
            self.rect("mcon", x, centre - pcells.MCON // 2, x + pcells.MCON, centre + pcells.MCON // 2)
        if (net, centre) not in self.rails:
            self.pin(net, "met1", 0, centre - half, self.width, centre + half)
            self.rails.append((net, centre))

    # output
    def finished(self):
        """Flatten the PCells, clip the template layers to the outline and merge every layer."""
        self.cell.flatten(True)
        outline = db.Region(db.Box(0, 0, self.width, self.height))
        for info in tp.LAYERS.values():
            index = self.layout.find_layer(*info)
            if index is None:
                continue
            name = next(key for key, value in tp.LAYERS.items() if value == info)
            if name.endswith(".label") or name in ("li1.pin", "met1.pin", "met2.pin"):
                continue
            region = db.Region(self.cell.shapes(index))
            region.merge()
            if name in CLIPPED:
                region &= outline
                region += db.Region([shape for layer, shape in self.extra if layer == name])
                region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)
        return self.cell

    def write(self, path):
        self.finished()
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
