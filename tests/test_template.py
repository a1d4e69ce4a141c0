"""The cell template's values and the side keep-out, measured on drawn GDS (review row L4)."""

import klayout.db as kdb
import pytest

from nushift import kit as kitmod, template


def test_height_is_a_multiple_of_the_core_row_and_both_routing_pitches():
    t = template.load()
    for pitch_nm in (3780, 420, 480):
        assert t.height_nm % pitch_nm == 0, pitch_nm


def test_width_is_the_pad_pitch():
    assert template.load().width_nm == round(kitmod.load().pad_pitch_um() * 1000)


def test_straps_lie_inside_the_cell_and_apart():
    t = template.load()
    spans = sorted(t.straps.values())
    assert all(0 < lo < hi < t.height_nm for lo, hi in spans)
    assert all(a[1] + 240 <= b[0] for a, b in zip(spans, spans[1:]))  # Mn.e between wide Metal5


def _layer_min_distance_to_sides(path, layer, purpose="drawing"):
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    idx = ly.find_layer(*kitmod.load().layer(layer, purpose))
    if idx is None:
        return None
    t = template.load()
    boxes = [s.bbox() for s in top.shapes(idx).each() if not s.is_text()]
    if not boxes:
        return None
    return min(min(b.left, t.width_nm - b.right) for b in boxes)


@pytest.mark.parametrize("layer", list(template.load().keepout_nm))
def test_keepout_on_drawn_gds(built_gds, layer):
    """Every drawn layer but the Metal5 straps keeps half its largest spacing from both sides."""
    t = template.load()
    for cell, path in built_gds.items():
        d = _layer_min_distance_to_sides(path, layer)
        if d is None:
            continue  # the cell draws nothing on this layer
        assert d >= t.keepout_nm[layer], f"{cell}: {layer} is {d} nm from a side"


def test_keepout_check_sees_a_shape_one_grid_too_close(built_gds, tmp_path):
    """The measurement above is not blind: an NWell one grid inside the keep-out is seen."""
    t = template.load()
    path = next(iter(built_gds.values()))
    ly = kdb.Layout()
    ly.read(str(path))
    idx = ly.find_layer(*kitmod.load().layer("NWell"))
    k = t.keepout_nm["NWell"]
    ly.top_cell().shapes(idx).insert(kdb.Box(k - 5, 20000, k + 1000, 21000))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    assert _layer_min_distance_to_sides(bad, "NWell") == k - 5


def test_template_reads_only_listed_rules(monkeypatch):
    """Every rule the generator reads is in kit.USED_RULES, which test_kit resolves one by one."""
    read = []
    real = kitmod.Kit.rule

    def spy(self, name):
        read.append(name.replace(".", "_"))
        return real(self, name)
    monkeypatch.setattr(kitmod.Kit, "rule", spy)
    template.load.cache_clear()
    try:
        template.load()
    finally:
        template.load.cache_clear()
    assert read, "the template read no rule"
    assert set(read) <= set(kitmod.USED_RULES), sorted(set(read) - set(kitmod.USED_RULES))


def test_feed_through_band_lies_on_both_pitches_and_the_rings_stay_left_of_it(built_gds):
    t = template.load()
    assert t.band_x_nm % 480 == 0 and t.band_x_nm % 420 == 0
    assert t.xmax_nm + t.ring_clear_nm + t.ring_nm == t.band_x_nm
    ly = kdb.Layout()
    ly.read(str(built_gds["nu_lc_tcm"]))
    activ = kdb.Region(ly.top_cell().shapes(ly.find_layer(*kitmod.load().layer("Activ"))))
    assert activ.bbox().right <= t.band_x_nm
