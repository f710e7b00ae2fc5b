"""PCell parameter checks and drawn rules."""

import klayout.db as db
import pytest

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas


def new_layout():
    layout = db.Layout()
    layout.dbu = tp.DBU_UM
    return layout, layout.create_cell("top")


def region(cell, name):
    index = cell.layout().find_layer(*tp.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def drawn(name, **params):
    """Place one PCell alone and return its layout and flattened top cell."""
    layout, top = new_layout()
    pcells.place(top, name, 0, 0, **params)
    top.flatten(True)
    return layout, top


# bad parameters
BAD = [
    ("nfet", {"w": 0.355}, "under the kit's minimum"),
    ("nfet", {"w": 0.35}, "under the kit's minimum"),
    ("pfet", {"w": 0.415}, "under the kit's minimum"),
    ("nfet", {"w": 0.525}, "over the template's 0.52 um"),
    ("pfet", {"w": 0.795}, "over the template's 0.79 um"),
    ("nfet", {"w": 0.423}, "off the 0.005 um grid"),
    ("pfet", {"l": 0.152}, "off the 0.005 um grid"),
    ("nfet", {"fingers": 2, "gaps": "0.3312"}, "off the 0.005 um grid"),
    ("nfet", {"poly_below": 0.1234}, "off the 0.005 um grid"),
    ("pfet", {"poly_above": 0.1301}, "off the 0.005 um grid"),
    ("contact_row", {"pair": "diff", "length": 0.3333}, "off the 0.005 um grid"),
    ("via_row", {"pair": "li1-met1", "length": 0.291}, "off the 0.005 um grid"),
    ("well_tap", {"kind": "p", "width": 0.463}, "off the 0.005 um grid"),
    ("contact_row", {"pair": "met1"}, "unknown layer pair"),
    ("contact_row", {"pair": "li1"}, "unknown layer pair"),
    ("via_row", {"pair": "li1-met2"}, "unknown layer pair"),
    ("via_row", {"pair": "met1-li1"}, "unknown layer pair"),
    ("nfet", {"fingers": 0}, "at least one finger"),
    ("pfet", {"fingers": 0}, "at least one finger"),
    ("well_tap", {"kind": "nokit"}, "unknown tap kind"),
    ("well_tap", {"kind": "N"}, "unknown tap kind"),
    ("nfet", {"l": 0.145}, "gate length"),
    ("nfet", {"poly_below": 0.125}, "0.125"),
    ("pfet", {"poly_above": 0.125}, "0.125"),
    ("nosuch", {}, "no PCell nosuch"),
]


def case_id(name, params):
    return "-".join([name] + [f"{key}={value}" for key, value in params.items()])


@pytest.mark.parametrize("name, params, message", BAD, ids=[case_id(n, p) for n, p, _ in BAD])
def test_bad_parameter_is_refused_before_drawing(name, params, message):
    layout, top = new_layout()
    cells_before = layout.cells()
    print(f"{name} {params}: expecting '{message}'", flush=True)
    with pytest.raises(pcells.ParameterError, match=message) as error:
        pcells.place(top, name, 0, 0, **params)
    print(f"  refused: {error.value}", flush=True)
    assert layout.cells() == cells_before, f"{name} {params} added {layout.cells() - cells_before} cells"
    assert top.child_instances() == 0


# limits of the finger width
LIMITS = [
    ("nfet", 0.36, "sky130_fd_pr__special_nfet_01v8"),
    ("nfet", 0.415, "sky130_fd_pr__special_nfet_01v8"),
    ("nfet", 0.42, "sky130_fd_pr__nfet_01v8"),
    ("nfet", 0.52, "sky130_fd_pr__nfet_01v8"),
    ("pfet", 0.42, "sky130_fd_pr__pfet_01v8_hvt"),
    ("pfet", 0.79, "sky130_fd_pr__pfet_01v8_hvt"),
]


@pytest.mark.parametrize("kind, width, model", LIMITS, ids=[f"{k}-{w}" for k, w, _ in LIMITS])
def test_width_at_limit_is_placed_with_its_model(kind, width, model):
    layout, top = new_layout()
    pcells.place(top, kind, 0, 0, w=width)
    nanometres = pcells.check_fet(kind, width, 0.15, 1, "", "", 1, "")[0]
    print(f"{kind} w={width} um: placed, model {pcells.fet_model(kind, nanometres)}", flush=True)
    assert top.child_instances() == 1
    assert pcells.fet_model(kind, nanometres) == model
    top.flatten(True)
    diffusion = region(top, "diff").bbox()
    assert diffusion.height() == nanometres


def test_poly_end_cap_at_its_limit_is_placed():
    layout, top = drawn("nfet", w=0.42, poly_below=0.13, poly_above=0.13)
    diffusion, poly = region(top, "diff").bbox(), region(top, "poly").bbox()
    print(f"nfet with 0.13 um end caps: poly {poly.bottom}..{poly.top} nm over diffusion "
          f"{diffusion.bottom}..{diffusion.top} nm", flush=True)
    assert diffusion.bottom - poly.bottom == pcells.POLY_PAST_DIFF
    assert poly.top - diffusion.top == pcells.POLY_PAST_DIFF


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_default_width_is_the_width_checked(kind):
    checked = pcells.CHECKS[kind]({})[0]
    layout, top = drawn(kind)
    width = region(top, "diff").bbox().height()
    print(f"{kind} without w: checked at {checked / 1000} um, drawn at {width / 1000} um", flush=True)
    assert width == checked


# poly contacts
PADS = [
    ("nfet", 0.52, "t", pcells.N_PAD_TO_DIFF),
    ("nfet", 0.42, "b", pcells.N_PAD_TO_DIFF),
    ("pfet", 0.79, "b", pcells.P_PAD_TO_DIFF),
    ("pfet", 0.42, "t", pcells.P_PAD_TO_DIFF),
]


@pytest.mark.parametrize("kind, width, side, distance", PADS, ids=[f"{k}-{s}" for k, _, s, _ in PADS])
def test_poly_contact_sits_exactly_at_its_distance(kind, width, side, distance):
    layout, top = drawn(kind, w=width, gate_contacts=side)
    diffusion = region(top, "diff")
    poly = region(top, "poly")
    cut = region(top, "licon").outside(diffusion)
    assert cut.count() == 1, f"expected one poly contact, found {cut.count()}"
    box = cut.bbox()
    gap = box.bottom - diffusion.bbox().top if side == "t" else diffusion.bbox().bottom - box.top
    print(f"{kind} w={width} pad {side}: licon {gap / 1000:.3f} um from the diffusion, "
          f"rule {distance / 1000:.3f} um", flush=True)
    assert gap == distance
    assert cut.separation_check(diffusion, distance).count() == 0
    assert cut.separation_check(diffusion, distance + tp.GRID).count() > 0
    assert (cut - poly).is_empty(), "the poly contact is not on poly"


def test_n_and_p_pads_fit_the_middle_gap():
    n_top = tp.NDIFF_BOTTOM + tp.NFET_MAX_FINGER + pcells.N_PAD_TO_DIFF + pcells.LICON
    p_bottom = tp.PDIFF_TOP - tp.PFET_MAX_FINGER - pcells.P_PAD_TO_DIFF
    print(f"widest n pad top at {n_top} nm, widest p pad bottom at {p_bottom} nm", flush=True)
    assert pcells.N_PAD_TO_DIFF + pcells.LICON + pcells.P_PAD_TO_DIFF == tp.MIDDLE_GAP
    assert n_top <= p_bottom
    assert tp.POLY_CONTACT_BOTTOM == tp.NDIFF_BOTTOM + tp.NFET_MAX_FINGER + pcells.N_PAD_TO_DIFF
    assert tp.POLY_CONTACT_TOP <= p_bottom


# gate pitch
PITCH = [
    ("nfet", "tt", "c-c", 0.33, True),
    ("nfet", "tt", "c-c", 0.325, False),
    ("pfet", "bb", "ccc", 0.33, True),
    ("pfet", "bb", "ccc", 0.325, False),
    ("nfet", "t-", "c-c", 0.27, True),
    ("nfet", "t-", "c-c", 0.265, False),
    ("nfet", "-t", "c-c", 0.27, True),
    ("nfet", "-t", "c-c", 0.265, False),
    ("nfet", "tb", "c-c", 0.27, True),
    ("nfet", "bt", "c-c", 0.265, False),
    ("nfet", "--", "c-c", 0.21, True),
    ("nfet", "--", "c-c", 0.205, False),
]


@pytest.mark.parametrize("kind, pads, contacts, gap, accepted", PITCH,
                         ids=[f"{k}-{p}-{g}" for k, p, _, g, _ in PITCH])
def test_gate_pitch_keeps_poly_spacing(kind, pads, contacts, gap, accepted):
    params = {"w": 0.42, "fingers": 2, "gaps": str(gap), "contacts": contacts, "gate_contacts": pads}
    print(f"{kind} pads {pads} gap {gap} um (pitch {gap + 0.15:.3f} um): expecting "
          f"{'placed' if accepted else 'refused'}", flush=True)
    if not accepted:
        layout, top = new_layout()
        with pytest.raises(pcells.ParameterError, match="poly.2"):
            pcells.place(top, kind, 0, 0, **params)
        assert layout.cells() == 1
        return
    layout, top = drawn(kind, **params)
    poly = region(top, "poly")
    poly.merge()
    assert poly.count() == 2, "the two gates touch"
    assert poly.space_check(pcells.POLY_SPACE).count() == 0


def test_padded_gates_at_contacted_pitch_are_exactly_at_poly_space():
    layout, top = drawn("nfet", w=0.52, fingers=2, gaps="0.33", contacts="c-c", gate_contacts="tt")
    poly = region(top, "poly")
    poly.merge()
    print(f"two pads at {tp.CONTACTED_GATE_PITCH / 1000} um pitch: "
          f"{poly.space_check(pcells.POLY_SPACE + tp.GRID).count()} spaces under 0.215 um", flush=True)
    assert poly.space_check(pcells.POLY_SPACE).count() == 0
    assert poly.space_check(pcells.POLY_SPACE + tp.GRID).count() > 0


def test_shared_contacted_gap_needs_licon_clearance():
    layout, top = new_layout()
    print("contacted diffusion between gates 0.275 um apart: expecting refusal", flush=True)
    with pytest.raises(pcells.ParameterError, match="licon.11"):
        pcells.place(top, "nfet", 0, 0, w=0.42, fingers=2, gaps="0.275", contacts="ccc")
    pcells.place(top, "nfet", 0, 0, w=0.42, fingers=2, gaps="0.28", contacts="ccc")
    print("  0.28 um placed", flush=True)


# flattened output
def test_flattened_canvas_holds_no_pcell(tmp_path):
    canvas = Canvas("flat", sites=3)
    canvas.row_template()
    canvas.place("nfet", 130, tp.NDIFF_BOTTOM, w=0.42, gate_contacts="t")
    canvas.place("pfet", 130, tp.PDIFF_TOP - 790, w=0.79)
    canvas.place("via_row", 400, 1100, pair="li1-met1", length=0.29)
    canvas.place("contact_row", 600, 1500, pair="poly", length=0.33)
    canvas.place("well_tap", 800, 300, kind="p", width=0.17)
    path = tmp_path / "flat.gds"
    canvas.write(path)

    layout = db.Layout()
    layout.read(str(path))
    names = [cell.name for cell in layout.each_cell()]
    print(f"{path.name}: cells {names}", flush=True)
    assert names == ["flat"]
    cell = layout.cell("flat")
    assert cell.child_instances() == 0
    assert not cell.is_proxy() and not cell.is_pcell_variant() and not cell.is_library_cell()
    assert b"$$$CONTEXT_INFO$$$" not in path.read_bytes()
    assert region(cell, "licon").count() > 0, "the flattened devices lost their contacts"


# contact shifts
@pytest.mark.parametrize("shifts, contacts, passes", [
    ("0,0.025,0", "ccc", True),
    ("0,-0.025,0", "ccc", True),
    ("0,0.03,0", "ccc", False),
    ("0,-0.03,0", "ccc", False),
    ("0.01,0,0", "ccc", False),
    ("0,0,-0.01", "ccc", False),
    ("0,0.01,0", "c-c", False),
    ("0,0.01", "ccc", False),
])
def test_contact_shift_limits(shifts, contacts, passes):
    params = {"w": 0.52, "fingers": 2, "contacts": contacts, "shifts": shifts}
    print(f"nfet shifts={shifts} contacts={contacts}: expected {'pass' if passes else 'refusal'}", flush=True)
    if passes:
        pcells.CHECKS["nfet"](params)
    else:
        with pytest.raises(pcells.ParameterError):
            pcells.CHECKS["nfet"](params)
