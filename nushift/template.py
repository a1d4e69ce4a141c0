"""The library's cell template: every fixed geometric value of a nushift cell.

Values come from the kit where the kit sets them (read through nushift.kit,
never retyped) and are otherwise the project's rules, argued in the document
"nushift cell template". All lengths are integer nanometres on the kit's
5 nm grid, so that two builds give the same shapes.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache

from nushift import kit as kitmod

GRID_NM = 5

# Project rules (doc/template.md gives the reason for each).
HEIGHT_NM = 30240          # 8 core rows of 3.78 um, 72 Metal1/3/5 and 63 Metal2/4 pitches
RING_NM = 1000             # ptap1/ntap1 guard ring width: NBL.a's 1.0 um, two contact rows
SENS_NM = 2000             # complementary sensitive diffusions, edge to edge
EDGE_NM = 1300             # ring outer edge from the cell's left, right, top and bottom edges
RING_CLEAR_NM = 800        # ring inner edge to any device Activ
NWELL_OVER_RING_NM = 380   # NWell beyond the ntap1 ring's outer edge (NW.e 0.24 and grid)
ROW_FINGER_MAX_NM = 3000   # widest finger a row holds
TRACKS = 8                 # Metal1 tracks in each region's channel
STRAP_W_NM = 1680          # Metal5 strap width, four Metal5 pitches
BAND_X_NM = 50400          # feed-through band from here to the right edge; rings stay left of it
PIN_W_NM = 680             # signal pin head: one 0.48 um Metal2 pitch plus a 0.20 um wire


def snap(v_nm: float) -> int:
    """Round up to the kit's grid."""
    g = GRID_NM
    return int(-(-round(v_nm) // g) * g)


@dataclass(frozen=True)
class Template:
    """One value per attribute; see doc/template.md for the reasons."""

    width_nm: int
    height_nm: int
    ring_nm: int
    sens_nm: int
    edge_nm: int
    ring_clear_nm: int
    nwell_over_ring_nm: int
    finger_max_nm: int
    tracks: int
    # device row geometry
    sd_nm: int             # S/D strip width (between gates and at row ends)
    gap_nm: int            # Activ gap between unshared neighbours
    wide_gap_nm: int       # the second gap choice, for hardening spacing
    cont_nm: int
    min_finger_nm: int      # Activ that holds a contact column: Cnt.a plus Cnt.c on both sides
    cont_space_nm: int
    m1_strip_nm: int       # Metal1 strip over a column of contacts
    gate_pad_nm: int       # GatPoly and Metal1 pad over a gate contact
    via_nm: int
    via_space_nm: int
    via_pad_nm: int        # Metal pad around a 2x2 via array in a supply via stack
    endcap_nm: int         # GatPoly beyond Activ (Gat.c)
    psd_gate_nm: int       # pSD around a PFET's Activ and gate (pSD.i)
    psd_tie_nm: int        # pSD beyond a ptap1 ring's Activ (pSD.c1, on the grid with room)
    m2_w_nm: int           # Metal2 stub and column width
    m1_track_nm: int       # Metal1 track width
    track_pitch_nm: int
    track_end_nm: int      # Metal1 track beyond its outermost via centre
    via_reach_nm: int      # metal beyond a Via1 centre along a wire: half the via plus V1.c1
    m1_space_nm: int       # M1.b
    col_pitch_nm: int      # Metal2 column grid (the kit's Metal2 routing pitch)
    stub_clear_nm: int     # least centre distance between Metal2 wires of different nets
    # vertical frame (y of fixed lines)
    n_ring_y: tuple = field(default=())     # (bottom, top) of the NMOS band's ring, outer edges
    n_activ_top_nm: int = 0
    n_pad_y_nm: int = 0
    n_sd_via_y_nm: int = 0   # Via1 of an NMOS S/D stub, at the gate-strip end of its strip
    n_track0_y_nm: int = 0
    p_ring_y: tuple = field(default=())
    p_activ_bot_nm: int = 0
    p_pad_y_nm: int = 0
    p_sd_via_y_nm: int = 0
    p_track0_y_nm: int = 0
    nwell_y: tuple = field(default=())
    straps: dict = field(default_factory=dict)  # net -> (y_lo, y_hi)
    keepout_nm: dict = field(default_factory=dict)  # layer -> least distance from a side edge
    band_sep_nm: int = 0
    x0_nm: int = 0
    xmax_nm: int = 0         # right limit of any region's Activ and columns
    band_x_nm: int = 0       # left edge of the feed-through band
    pin_w_nm: int = 0        # width of a signal pin's head at the cell edge
    pin_clear_nm: int = 0    # OBS kept this far from a signal pin's head (Mn.b)
    # least drawn device sizes, each with the kit rule that sets it
    least_l: dict = field(default_factory=dict)  # FET kind -> (nm, rule)
    least_w_nm: int = 0
    least_w_rule: str = "Act.a"


@lru_cache(maxsize=None)
def load(kit_name: str = kitmod.KIT_NAME) -> Template:
    k = kitmod.load(kit_name)
    um = lambda name: round(k.rule(name) * 1000)  # noqa: E731 - rule value in nm

    cont = um("Cnt_a")
    via = um("V1_a")
    # An S/D strip must hold a contact with Cnt.f to both gates, and must put a
    # Metal2 stub on it at least one Metal2 width plus Mn.b from a stub on the
    # gate beside it: (sd + L)/2 >= Mn.a + Mn.b with the shortest L, Gat.a.
    sd = snap(max(2 * um("Cnt_f") + cont, 2 * (um("Mn_a") + um("Mn_b")) - um("Gat_a") + 30))
    gap = snap(max(um("Act_b"), 2 * (um("Mn_a") + um("Mn_b")) - sd))
    m1_strip = cont + 2 * 50          # M1.c1 endcap on both sides keeps any corner legal
    gate_pad = snap(max(cont + 2 * um("Cnt_d"), via + 2 * um("V1_c1"), 320))
    m1_track = snap(via + 2 * 35)     # V1.c across, V1.c1 along the track
    track_pitch = snap(m1_track + um("M1_b") + 40)
    # A track piece holding a single via must still reach M1.d's area.
    via_reach = via // 2 + um("V1_c1")
    track_end = snap(max(via_reach, -(-um("M1_d") * 1000 // m1_track) // 2))
    stub_clear = um("Mn_a") + um("Mn_b")
    via_pad = snap(2 * via + um("Vn_b") + 2 * 100)

    # Vertical frame of the NMOS band (bottom) and the PMOS band (top).
    n_ring = (EDGE_NM, EDGE_NM + RING_NM)
    n_activ_bot_min = n_ring[1] + RING_CLEAR_NM
    n_activ_top = n_activ_bot_min + ROW_FINGER_MAX_NM
    # Cnt.e keeps the gate contact off Activ; the pad centre sits above that.
    pad_off = snap(um("Cnt_e") + cont // 2 + 140)
    n_pad_y = n_activ_top + pad_off
    # The S/D stub's Via1 sits inside Activ, V1.c1 from the strip's gate-strip end.
    sd_via_off = via_reach
    n_track0 = snap(n_pad_y + gate_pad // 2 + um("M1_b") + m1_track // 2 + 40)
    n_ring_top_lo = snap(n_track0 + (TRACKS - 1) * track_pitch + m1_track // 2 + 500)
    n_ring_top = (n_ring_top_lo, n_ring_top_lo + RING_NM)
    # NW.f and NW.d are the rules; NW.a's width keeps the gap a clean PWell strip.
    nwell_lo = n_ring_top[1] + max(um("NW_f"), um("NW_d"), um("NW_a"))
    p_ring_lo = nwell_lo + NWELL_OVER_RING_NM
    p_ring_bot = (p_ring_lo, p_ring_lo + RING_NM)
    p_track_far = snap(p_ring_bot[1] + 500 + m1_track // 2)
    p_track0 = p_track_far + (TRACKS - 1) * track_pitch
    p_pad_y = snap(p_track0 + m1_track // 2 + um("M1_b") + gate_pad // 2 + 40)
    p_activ_bot = p_pad_y + pad_off
    p_activ_top_max = p_activ_bot + ROW_FINGER_MAX_NM
    p_ring_top_lo = p_activ_top_max + RING_CLEAR_NM
    p_ring_top = (p_ring_top_lo, p_ring_top_lo + RING_NM)
    nwell_hi = p_ring_top[1] + NWELL_OVER_RING_NM
    assert nwell_hi + um("NW_b1") // 2 <= HEIGHT_NM, "template does not fit the cell height"

    # Metal5 straps: centred on Metal5 tracks (0.42 um) inside their band.
    m5_pitch = 420
    straps = {
        "VSS": _strap(n_ring[0] + (n_ring_top[1] - n_ring[0]) // 2, m5_pitch),
        "VDDL": _strap(p_ring_bot[1] + (p_track0 - p_ring_bot[1]) // 3, m5_pitch),
        "VDDH": _strap(p_activ_bot + ROW_FINGER_MAX_NM // 2, m5_pitch),
    }

    # Side keep-out: half the largest same-layer spacing a neighbour's shape may
    # need (NW.b1 between NWells of different nets dominates).
    keepout = {
        "NWell": um("NW_b1") // 2,
        "Activ": um("Act_b") // 2,
        "pSD": um("pSD_b") // 2,
        "GatPoly": um("Gat_b") // 2,
        "Cont": um("Cnt_b") // 2,
        "Metal1": um("M1_f") // 2,
        "Via1": um("V1_b") // 2,
        "Metal2": um("Mn_f") // 2,
        "Via2": um("Vn_b") // 2,
        "Metal3": um("Mn_f") // 2,
        "Via3": um("Vn_b") // 2,
        "Metal4": um("Mn_f") // 2,
        "Via4": um("Vn_b") // 2,
    }
    assert EDGE_NM - NWELL_OVER_RING_NM >= keepout["NWell"], "NWell inside the keep-out"

    # Gat.a1 and Gat.a2 set the channel length of the 1.2 V FETs; Gat.a binds every gate, so
    # it is taken where it is the larger.
    least_l = {}
    for kind, rule in (("nmos", "Gat.a1"), ("pmos", "Gat.a2")):
        least_l[kind] = (um(rule), rule) if um(rule) >= um("Gat.a") else (um("Gat.a"), "Gat.a")

    width = round(k.pad_pitch_um() * 1000)
    x0 = EDGE_NM + RING_NM + RING_CLEAR_NM
    assert BAND_X_NM <= width - EDGE_NM, "feed-through band starts past the cell"
    # Between the last Activ of one PMOS region and the first of the next: both
    # rings, both NWell margins, and NW.b1 between NWells of different nets.
    band_sep = 2 * (RING_CLEAR_NM + RING_NM + NWELL_OVER_RING_NM) + um("NW_b1")
    return Template(
        width_nm=width, height_nm=HEIGHT_NM, ring_nm=RING_NM, sens_nm=SENS_NM,
        edge_nm=EDGE_NM, ring_clear_nm=RING_CLEAR_NM, nwell_over_ring_nm=NWELL_OVER_RING_NM,
        finger_max_nm=ROW_FINGER_MAX_NM, tracks=TRACKS,
        sd_nm=sd, gap_nm=gap, wide_gap_nm=gap + SENS_NM, cont_nm=cont, min_finger_nm=cont + 2 * um("Cnt_c"),
        cont_space_nm=um("Cnt_b"), m1_strip_nm=m1_strip, gate_pad_nm=gate_pad,
        via_nm=via, via_space_nm=um("V1_b"), via_pad_nm=via_pad, m2_w_nm=um("Mn_a"),
        endcap_nm=um("Gat_c"), psd_gate_nm=um("pSD_i"), psd_tie_nm=snap(um("pSD_c1") + 70),
        m1_track_nm=m1_track, track_pitch_nm=track_pitch, track_end_nm=track_end, via_reach_nm=via_reach, m1_space_nm=um("M1_b"), col_pitch_nm=480,
        stub_clear_nm=stub_clear,
        n_ring_y=(n_ring, n_ring_top), n_activ_top_nm=n_activ_top, n_pad_y_nm=n_pad_y,
        n_sd_via_y_nm=n_activ_top - sd_via_off, p_sd_via_y_nm=p_activ_bot + sd_via_off,
        n_track0_y_nm=n_track0,
        p_ring_y=(p_ring_bot, p_ring_top), p_activ_bot_nm=p_activ_bot, p_pad_y_nm=p_pad_y,
        p_track0_y_nm=p_track0, nwell_y=(nwell_lo, nwell_hi),
        straps=straps, keepout_nm=keepout, band_sep_nm=band_sep, x0_nm=x0,
        xmax_nm=BAND_X_NM - RING_CLEAR_NM - RING_NM, band_x_nm=BAND_X_NM,
        pin_w_nm=PIN_W_NM, pin_clear_nm=um("Mn_b"), least_l=least_l, least_w_nm=um("Act_a"),
    )


def _strap(centre_nm: int, pitch_nm: int) -> tuple[int, int]:
    """A strap centred on the Metal5 track nearest centre_nm."""
    c = round(centre_nm / pitch_nm) * pitch_nm
    return (c - STRAP_W_NM // 2, c + STRAP_W_NM // 2)


def main() -> int:
    """Print the template as name = value lines (nm), the source of doc/template.md's table."""
    import dataclasses
    t = load()
    for name, value in dataclasses.asdict(t).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
