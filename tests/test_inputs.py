"""Missing or unreadable generator inputs fail with a clear error."""

import sys

import pytest

from aster_keeper import library, size, technology
from aster_keeper.layout import template as tp
from aster_keeper.layout.columns import HalfRow


def test_missing_technology(monkeypatch):
    monkeypatch.setitem(sys.modules, "c4m.pdk", None)
    technology.rules.cache_clear()
    try:
        with pytest.raises(technology.TechnologyError, match="c4m-pdk-ihpsg13g2 is not installed"):
            technology.rules()
    finally:
        technology.rules.cache_clear()


def test_unknown_cell():
    with pytest.raises(library.LibraryError, match="nokit_latch_1 is not a cell"):
        library.generator("nokit_latch_1")


def test_device_below_minimum_width():
    half = HalfRow()
    half.chain("n", [0.32, 1.12], [0.72], 0.15)
    with pytest.raises(tp.TemplateError, match="below the minimum diffusion width"):
        half.chain("n", [0.32, 1.12], [0.72], 0.145)


def test_chain_needs_a_gate_between_terminals():
    with pytest.raises(tp.TemplateError, match="one gate between each pair"):
        HalfRow().chain("p", [0.32, 1.12, 1.92], [0.72], 0.74)


def test_unknown_device_kind():
    with pytest.raises(tp.TemplateError, match="neither 'n' nor 'p'"):
        HalfRow().chain("x", [0.32, 1.12], [0.72], 0.74)


def test_size_of_missing_gds(tmp_path):
    with pytest.raises(size.SizeError, match="there is no GDS file"):
        size.boundary(tmp_path / "aster_latch_ref_1.gds", "aster_latch_ref_1")


def test_size_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(size.SizeError, match="PDK_ROOT is not set"):
        size.kit_gds()
