"""Template rendering: every placeholder filled, none unknown."""

import pytest

from ensora.spice.templates import placeholders, render, render_text, template_text
from ensora.errors import TemplateError


def test_render_fills_placeholders():
    out = render_text("V{{n}} {{n}} 0 {{v}}", {"n": "A", "v": 1.28})
    assert out == "VA A 0 1.28", f"rendered {out!r}"


def test_missing_placeholder_is_an_error():
    with pytest.raises(TemplateError, match="unfilled placeholder.*volts"):
        render("dc_source.sp", node="A")


def test_unknown_value_is_an_error():
    with pytest.raises(TemplateError, match="no placeholder for volt"):
        render("dc_source.sp", node="A", volts=1.0, volt=2.0)


def test_arc_point_template_names():
    names = placeholders(template_text("arc_point.sp"))
    assert {"load", "tramp", "pw", "tstop", "vmid_in", "vmid_out"} <= names, f"arc_point.sp has {sorted(names)}"
