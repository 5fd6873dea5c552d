"""Level 0: the technology module reads the kit's own files and fails clearly without them."""

import importlib

import pytest

from abrail.errors import KitError
from abrail.technology import kit, layers, rules
from abrail.technology.tech import TECH


def test_layers_come_from_the_kit_file():
    m = layers.layer_map()
    assert layers.layer("Activ").pair == (1, 0)
    assert layers.layer("Metal1.pin").pair == (8, 2)
    assert layers.layer("prBoundary.boundary").pair == (189, 4)
    assert len(m) > 100  # the whole .lyp, not a retyped subset


def test_rules_by_kit_name():
    assert rules.rule("M1.b") == pytest.approx(0.18)
    assert rules.rule("Act.b") == pytest.approx(0.21)
    assert rules.rule("M2.c1") == pytest.approx(0.05)  # from the full deck's text, not in the JSON
    with pytest.raises(KitError, match="no rule"):
        rules.rule("XYZ.q")


def test_unknown_layer_is_an_error():
    with pytest.raises(KitError, match="no layer named"):
        layers.layer("NoSuchLayer")


def test_missing_pdk_root_is_a_clear_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_wrong_pdk_root_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no ihp-sg13g2"):
        kit.pdk_root()


def test_tracks_clear_the_widest_devices():
    ys = TECH.track_y_um
    assert len(ys) == TECH.route["middle_tracks"]
    assert all(b - a >= TECH.wire_um + rules.rule("M1.b") - 1e-9 for a, b in zip(ys, ys[1:]))
    assert ys[0] - TECH.wire_um / 2 > TECH.n_bottom_um + TECH.dev["nmos_max_width_um"]
    assert ys[-1] + TECH.wire_um / 2 < TECH.p_top_um - TECH.dev["pmos_max_width_um"]
    with pytest.raises(ValueError, match="do not fit"):
        TECH.tracks_y(5)


def test_snap_rounds_up_to_grid():
    assert rules.snap(0.1501) == pytest.approx(0.155)
    assert rules.snap(0.15) == pytest.approx(0.15)
