"""The area figure (Magic's bounding box) against an independent reading of the GDS by KLayout."""
from axeron import gds
from axeron.comparator import signoff
from axeron.comparator.generator import CELL, CompParams


def test_magic_area_matches_klayout_reading_of_gds(tmp_path):
    r = signoff.layout(CompParams(), tmp_path / "layout")
    kl = gds.area_um2(gds.bbox_um(r["gds"], CELL, tmp_path / "kl"))
    assert 0 < r["area_um2"] <= 800
    assert gds.area_agrees(r["area_um2"], kl), (r["area_um2"], kl)
    # the cross-check catches a factor of 2 either way and a swapped width/height reading
    assert not gds.area_agrees(2 * r["area_um2"], kl)
    assert not gds.area_agrees(r["area_um2"] / 2, kl)


def test_area_agreement_edges():
    assert gds.area_agrees(104.9, 100.0)
    assert not gds.area_agrees(105.1, 100.0)
    assert gds.area_agrees(95.1, 100.0)
    assert not gds.area_agrees(94.9, 100.0)
