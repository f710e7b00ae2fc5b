"""Row template arithmetic."""

import klayout.db as db
import pytest

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout import template_check as check


def report(text):
    print(f"template: {text}", flush=True)


def numbers(**changes):
    values = check.template_numbers()
    values.update(changes)
    return values


# middle gap
def test_middle_gap_is_the_sum_of_its_rules():
    assert check.middle_gap() == 190 + 170 + 235 == tp.MIDDLE_GAP
    assert check.check_middle_gap(numbers()) == 0
    report("middle gap 0.19 + 0.17 + 0.235 = 0.595 um")


def test_middle_gap_just_under_fails():
    with pytest.raises(check.TemplateError, match="middle gap"):
        check.check_middle_gap(numbers(MIDDLE_GAP=590))
    report("middle gap 0.590 um refused")


# finger budget
def test_finger_budget_is_1315():
    assert check.finger_budget(numbers()) == 1315
    spare = check.check_fingers(numbers())
    assert tp.NFET_MAX_FINGER + tp.PFET_MAX_FINGER + spare == 1315
    report(f"fingers 0.52 + 0.79 = 1.310 um, {spare} nm under the 1.315 um budget")


def test_finger_sum_at_the_limit_passes():
    assert check.check_fingers(numbers(NFET_MAX_FINGER=525)) == 0
    report("fingers 0.525 + 0.79 = 1.315 um accepted")


@pytest.mark.parametrize("nfet, pfet", [(530, 790), (520, 800)])
def test_finger_sum_just_past_fails(nfet, pfet):
    with pytest.raises(check.TemplateError, match="over the row"):
        check.check_fingers(numbers(NFET_MAX_FINGER=nfet, PFET_MAX_FINGER=pfet))
    report(f"fingers {nfet / 1000} + {pfet / 1000} um refused")


def test_wider_edge_margin_shrinks_the_budget():
    assert check.finger_budget(numbers(NDIFF_BOTTOM=240)) == 1310
    with pytest.raises(check.TemplateError):
        check.check_fingers(numbers(NDIFF_BOTTOM=245))
    report("n-diffusion margin 0.245 um leaves no room for 0.52 + 0.79 um")


# free met1 tracks
def covered_tracks(rail_width):
    """Tracks that a 0.14 um wire cannot use, found with region spacing instead of arithmetic."""
    half = rail_width // 2
    rails = db.Region([db.Box(0, -half, tp.SITE_WIDTH, half),
                       db.Box(0, tp.ROW_HEIGHT - half, tp.SITE_WIDTH, tp.ROW_HEIGHT + half)])
    blocked = rails.sized(check.MET1_SPACE - 1)
    covered = []
    for y in range(tp.MET1_TRACK_OFFSET, tp.ROW_HEIGHT, tp.MET1_TRACK_PITCH):
        wire = db.Region(db.Box(0, y - check.MET1_WIDTH // 2, tp.SITE_WIDTH, y + check.MET1_WIDTH // 2))
        if not (wire & blocked).is_empty():
            covered.append(y)
    return covered


def test_free_tracks_are_those_clear_of_the_rails():
    every = [tp.met1_track(k) for k in range(tp.ROW_HEIGHT // tp.MET1_TRACK_PITCH)]
    free = [y for y in every if y not in covered_tracks(tp.RAIL_WIDTH)]
    assert len(every) == 7
    assert tuple(free) == tp.FREE_MET1_TRACKS == check.check_free_tracks(numbers())
    report(f"free met1 tracks {free} of {every}")


@pytest.mark.parametrize("rail, count", [(480, 5), (600, 5), (610, 3), (200, 5)])
def test_free_track_count_against_rail_width(rail, count):
    found = check.free_met1_tracks(numbers(RAIL_WIDTH=rail))
    assert len(found) == count
    assert [y for y in range(170, 2380, 340) if y not in covered_tracks(rail)] == list(found)
    report(f"rail {rail / 1000} um leaves {count} free tracks")


def test_rail_just_past_600_fails_the_claim():
    assert check.check_free_tracks(numbers(RAIL_WIDTH=600))
    with pytest.raises(check.TemplateError, match="free met1 tracks"):
        check.check_free_tracks(numbers(RAIL_WIDTH=610))
    report("rail 0.61 um no longer leaves the five claimed tracks")


def test_wrong_free_track_claim_fails():
    with pytest.raises(check.TemplateError):
        check.check_free_tracks(numbers(FREE_MET1_TRACKS=(170, 510, 850, 1190, 1530)))
    report("a claim that includes the rail's track refused")


# drawn grid
def test_every_template_edge_on_grid():
    check.check_grid(numbers())
    for name in check.GRID_NAMES:
        assert tp.on_grid(getattr(tp, name)), name
    for k in range(8):
        assert tp.on_grid(tp.met1_track(k)) and tp.on_grid(tp.vertical_track(k))
    for y in tp.N_CONTACT_ROWS + tp.P_CONTACT_ROWS + tp.FREE_MET1_TRACKS:
        assert tp.on_grid(y)
    report(f"{len(check.GRID_NAMES)} template numbers and the tracks on the {tp.GRID} nm grid")


def test_edge_just_off_grid_fails():
    with pytest.raises(check.TemplateError, match="NWELL_BOTTOM"):
        check.check_grid(numbers(NWELL_BOTTOM=1136))
    report("n-well edge at 1.136 um refused")


# poly contact row
def test_nfet_pad_sits_on_the_template_row():
    bottom, top = check.pad_row("nfet", tp.NFET_MAX_FINGER, tp.NDIFF_BOTTOM)
    assert (bottom, top) == (tp.POLY_CONTACT_BOTTOM, tp.POLY_CONTACT_TOP) == (945, 1115)
    report(f"nfet pad at y = {bottom / 1000} to {top / 1000} um")


def test_pfet_pad_meets_both_rules():
    bottom, top = check.pad_row("pfet", tp.PFET_MAX_FINGER, tp.PDIFF_TOP - tp.PFET_MAX_FINGER)
    ndiff_top = tp.NDIFF_BOTTOM + tp.NFET_MAX_FINGER
    name, spare = check.check_pad(bottom, top, ndiff_top, tp.PDIFF_TOP - tp.PFET_MAX_FINGER)
    assert (name, spare) == ("licon.9 + psdm.5a", 0)
    report(f"pfet pad at y = {bottom / 1000} to {top / 1000} um, tightest {name} with {spare} nm spare")


# The widest pfet's pad lands 5 nm above the template row, because the fingers use 1.310 of 1.315 um.
@pytest.mark.xfail(strict=True, reason="pfet pad of the widest finger is at 0.950 um, the template row at 0.945 um")
def test_pfet_pad_sits_on_the_template_row():
    bottom, top = check.pad_row("pfet", tp.PFET_MAX_FINGER, tp.PDIFF_TOP - tp.PFET_MAX_FINGER)
    report(f"pfet pad at y = {bottom / 1000} um, template row at {tp.POLY_CONTACT_BOTTOM / 1000} um")
    assert (bottom, top) == (tp.POLY_CONTACT_BOTTOM, tp.POLY_CONTACT_TOP)


def test_template_pad_row_meets_both_rules():
    ndiff_top = tp.NDIFF_BOTTOM + tp.NFET_MAX_FINGER
    pdiff_bottom = tp.PDIFF_TOP - tp.PFET_MAX_FINGER
    name, spare = check.check_pad(tp.POLY_CONTACT_BOTTOM, tp.POLY_CONTACT_TOP, ndiff_top, pdiff_bottom)
    assert (name, spare) == ("licon.14", 0)
    report(f"template pad row, tightest {name} with {spare} nm spare")


@pytest.mark.parametrize("shift, rule", [(-5, "licon.14"), (10, "licon.9")])
def test_pad_just_past_either_rule_fails(shift, rule):
    ndiff_top = tp.NDIFF_BOTTOM + tp.NFET_MAX_FINGER
    pdiff_bottom = tp.PDIFF_TOP - tp.PFET_MAX_FINGER
    with pytest.raises(check.TemplateError, match=rule):
        check.check_pad(tp.POLY_CONTACT_BOTTOM + shift, tp.POLY_CONTACT_TOP + shift, ndiff_top, pdiff_bottom)
    report(f"pad moved {shift} nm refused by {rule}")


@pytest.mark.parametrize("margins, least", [
    ({"licon.14": 5, "licon.9 + psdm.5a": 0}, "licon.9 + psdm.5a"),
    ({"licon.9 + psdm.5a": 0, "licon.14": 5}, "licon.9 + psdm.5a"),
    ({"licon.14": 0, "licon.9 + psdm.5a": 5}, "licon.14"),
    ({"licon.9 + psdm.5a": 5, "licon.14": 0}, "licon.14"),
])
def test_tightest_picks_the_least_in_either_order(margins, least):
    assert check.tightest(margins) == (least, 0)
    report(f"tightest of {margins} is {least}")


# diffusion contact rows
def test_contact_rows_sit_where_the_template_says():
    shapes, _, _ = pcells.fet_shapes("nfet", tp.NFET_MAX_FINGER / 1000, 0.15, contacts="cc")
    assert sorted({item.bottom + tp.NDIFF_BOTTOM for item in shapes["licon"]}) == list(tp.N_CONTACT_ROWS)
    pdiff_bottom = tp.PDIFF_TOP - tp.PFET_MAX_FINGER
    shapes, _, _ = pcells.fet_shapes("pfet", tp.PFET_MAX_FINGER / 1000, 0.15, contacts="cc", contact_rows=2)
    assert sorted({item.bottom + pdiff_bottom for item in shapes["licon"]}) == sorted(tp.P_CONTACT_ROWS)
    with pytest.raises(pcells.ParameterError):
        pcells.fet_shapes("nfet", tp.NFET_MAX_FINGER / 1000, 0.15, contact_rows=2)
    report(f"contact rows n {tp.N_CONTACT_ROWS}, p {tp.P_CONTACT_ROWS}; two n rows refused")


def test_contact_li1_clears_the_li1_rails():
    rail_half = tp.LI_RAIL_WIDTH // 2
    lowest = min(tp.N_CONTACT_ROWS) - pcells.LI_ENCLOSE_END
    highest = max(tp.P_CONTACT_ROWS) + pcells.LICON + pcells.LI_ENCLOSE_END
    assert lowest - rail_half == 180 and tp.ROW_HEIGHT - rail_half - highest == 180
    assert min(lowest - rail_half, tp.ROW_HEIGHT - rail_half - highest) >= max(check.magic_rules()["li.3"])
    report("contact li1 0.18 um from both li1 rails (li.3 0.17 um)")


# missing or garbled input
@pytest.mark.parametrize("name, value", [("ROW_HEIGHT", None), ("RAIL_WIDTH", "0.48"), ("NDIFF_BOTTOM", 235.5),
                                         ("MET1_TRACK_PITCH", True)])
def test_missing_or_garbled_number_fails(name, value):
    values = numbers()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(check.TemplateError, match=name):
        check.check(values)
    report(f"{name} = {value!r} refused")


def test_unknown_kit_fails():
    with pytest.raises(check.TemplateError, match="nokit"):
        check.magic_rules("nokit")
    with pytest.raises(check.TemplateError, match="nokit"):
        check.klayout_rules("nokit")
    report("kit nokit refused")


def test_empty_margins_fail():
    with pytest.raises(check.TemplateError):
        check.tightest({})
    report("no margins refused")


# kit rule values, nanometres (square nanometres for areas)
MAGIC = [("licon.14", pcells.N_PAD_TO_DIFF), ("licon.9 + psdm.5a", pcells.P_PAD_TO_DIFF),
         ("poly.2", pcells.POLY_SPACE), ("licon.1", pcells.LICON), ("licon.2", pcells.LICON_SPACE),
         ("licon.11", pcells.LICON_TO_GATE), ("licon.5a", pcells.DIFF_ENCLOSE), ("licon.5c", pcells.DIFF_ENCLOSE_END),
         ("licon.7", pcells.TAP_ENCLOSE), ("licon.8", pcells.POLY_ENCLOSE), ("licon.8a", pcells.POLY_ENCLOSE_END),
         ("li.5", pcells.LI_ENCLOSE_END), ("poly.7", pcells.DIFF_PAST_GATE), ("poly.8", pcells.POLY_PAST_DIFF),
         ("difftap.8", pcells.NWELL_ENCLOSE), ("difftap.10", pcells.NWELL_ENCLOSE), ("mcon.1", pcells.MCON),
         ("mcon.2", pcells.MCON_SPACE), ("met1.4", pcells.MET1_ENCLOSE), ("met1.5", pcells.MET1_ENCLOSE_END),
         ("met1.1", check.MET1_WIDTH), ("met1.2", check.MET1_SPACE), ("li.1", tp.LI_RAIL_WIDTH),
         ("nsd.10b", pcells.TAP_MIN_AREA)]
KLAYOUT = [("poly.2", pcells.POLY_SPACE), ("m1.1", check.MET1_WIDTH), ("m1.2", check.MET1_SPACE),
           ("li.1", tp.LI_RAIL_WIDTH), ("licon.3", pcells.LICON), ("ct.2", pcells.MCON_SPACE)]


@pytest.fixture(scope="module")
def magic():
    return check.magic_rules()


@pytest.fixture(scope="module")
def klayout():
    return check.klayout_rules()


@pytest.mark.parametrize("rule, value", MAGIC)
def test_pcell_value_is_the_magic_rule(magic, rule, value):
    assert value in magic[rule], f"{rule}: {value} nm, Magic has {sorted(magic[rule])}"
    report(f"Magic {rule} = {value}")


@pytest.mark.parametrize("rule, value", KLAYOUT)
def test_pcell_value_is_the_klayout_rule(klayout, rule, value):
    assert value in klayout[rule], f"{rule}: {value} nm, KLayout has {sorted(klayout[rule])}"
    report(f"KLayout {rule} = {value}")


def test_diffusion_and_well_margins(magic):
    pdiff_bottom = tp.PDIFF_TOP - tp.PFET_MAX_FINGER
    ndiff_top = tp.NDIFF_BOTTOM + tp.NFET_MAX_FINGER
    assert pdiff_bottom - tp.NWELL_BOTTOM >= max(magic["difftap.8"])
    assert tp.NWELL_BOTTOM - ndiff_top >= max(magic["difftap.9"])
    assert 2 * tp.NDIFF_BOTTOM >= max(magic["difftap.3"])
    assert pdiff_bottom - tp.PSDM_BOTTOM >= pcells.IMPLANT_ENCLOSE
    assert tp.NSDM_TOP - ndiff_top >= pcells.IMPLANT_ENCLOSE
    report(f"n-well edge {pdiff_bottom - tp.NWELL_BOTTOM} nm inside p-diffusion, "
           f"{tp.NWELL_BOTTOM - ndiff_top} nm from n-diffusion")


def test_n_well_window():
    assert check.nwell_window(numbers()) == (1095, 1175)
    assert check.check_nwell(numbers()) == (40, 40)
    for edge in (1095, 1175):
        check.check_nwell(numbers(NWELL_BOTTOM=edge))
    report("n-well edge 1.135 um, 0.04 um inside a window of 1.095 to 1.175 um")


@pytest.mark.parametrize("edge", [1090, 1180])
def test_n_well_edge_just_past_either_rule_fails(edge):
    with pytest.raises(check.TemplateError, match="n-well edge"):
        check.check_nwell(numbers(NWELL_BOTTOM=edge))
    report(f"n-well edge {edge / 1000} um refused")


def test_contacted_gate_pitch_is_the_pad_pitch():
    pad = pcells.LICON + 2 * pcells.POLY_ENCLOSE
    assert pad + pcells.POLY_SPACE == tp.CONTACTED_GATE_PITCH
    assert tp.GATE_LENGTH + 2 * pcells.LICON_TO_GATE + pcells.LICON < tp.CONTACTED_GATE_PITCH
    report(f"pad {pad} nm + poly.2 {pcells.POLY_SPACE} nm = {tp.CONTACTED_GATE_PITCH} nm")
