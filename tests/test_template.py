import inspect
import tomllib

import pytest

from plaid import template
from plaid.template import TemplateError


def test_stack_closes_at_row_height(tech):
    st = tech.stack
    assert tech.height == 5.04
    assert st.ptap_outer == pytest.approx((-0.15, 0.15))
    assert st.nmos_activ == pytest.approx((0.48, 1.22))
    assert st.ngate_cont == pytest.approx((1.36, 1.52))
    assert st.ptap_inner == pytest.approx((1.66, 1.81))
    assert st.ptap_inner_psd == pytest.approx((1.63, 1.94))
    assert st.channel == pytest.approx((1.81, 2.85))
    assert st.ntap_inner == pytest.approx((2.85, 3.00))
    assert st.pgate_cont == pytest.approx((3.14, 3.30))
    assert st.pmos_activ == pytest.approx((3.44, 4.56))
    assert st.pmos_psd[1] == pytest.approx(4.86)
    assert (st.ntap_outer[0] + st.ntap_outer[1]) / 2 == pytest.approx(5.04)


def test_ptap_sides_carry_psd_a(tech):
    low, high = tech.stack.ptap_inner_psd
    assert high - low >= tech.rule("pSD.a") - 1e-9
    low, high = tech.stack.ptap_outer_psd
    assert high - low >= tech.rule("pSD.a") - 1e-9


@pytest.mark.parametrize("rule", ["pSD.j", "Cnt.e", "Cnt.d", "Gat.d", "Act.a", "pSD.d1", "pSD.i", "Cnt.c"])
def test_rule_just_past_closing_is_refused(rule, tech):
    value = tech.rule(rule) + 0.005
    with pytest.raises(TemplateError, match=rule.replace(".", r"\.")):
        template.load(overrides={f"kit:{rule}": value})


def test_device_width_just_past_closing_is_refused():
    with pytest.raises(TemplateError, match="wn_max"):
        template.load(overrides={"devices:wn_max": 0.745})


def test_nwell_edge_checked_both_ways(tech):
    with pytest.raises(TemplateError, match=r"NW\.f"):
        template.load(overrides={"stack:nwell_edge": 2.045})
    with pytest.raises(TemplateError, match=r"NW\.e"):
        template.load(overrides={"stack:nwell_edge": 2.615})


def test_missing_template_fails(tmp_path):
    with pytest.raises(TemplateError, match="no template"):
        template.load(tmp_path / "none.toml")


def test_missing_rule_fails(tmp_path):
    text = (template.TEMPLATE).read_text().replace('"Cnt.e" = 0.14\n', "")
    path = tmp_path / "template.toml"
    path.write_text(text)
    with pytest.raises(TemplateError, match=r"no kit rule Cnt\.e"):
        template.load(path)


@pytest.mark.parametrize("rule, value, refused", [("pSD.d", 0.18, False), ("pSD.d", 0.185, True),
                                                  ("pSD.c", 0.18, False), ("pSD.c", 0.185, True)])
def test_implant_sums_beside_a_rib(rule, value, refused):
    if refused:
        with pytest.raises(TemplateError, match="exceeds Act.b"):
            template.load(overrides={f"kit:{rule}": value})
    else:
        template.load(overrides={f"kit:{rule}": value})


@pytest.mark.parametrize("key, value, refused", [
    ("row:tracks", 11, "row height"),
    ("devices:w_min", 0.3, None), ("devices:w_min", 0.295, r"Cnt\.c"),
    ("devices:l_min", 0.13, None), ("devices:l_min", 0.125, r"Gat\.a"),
    ("kit:Act.c", 0.34, None), ("kit:Act.c", 0.345, r"Act\.c"),
    ("kit:M2.c", 0.005, None), ("kit:M2.c", 0.006, r"M2\.c"),
    ("ring:contact_reach", 6.0, None), ("ring:contact_reach", 6.005, r"LU\.d"),
    ("kit:LU.d1", 5.0, None), ("kit:LU.d1", 4.995, r"LU\.d1"),
])
def test_limits_against_the_kit(key, value, refused):
    if refused:
        with pytest.raises(TemplateError, match=refused):
            template.load(overrides={key: value})
    else:
        template.load(overrides={key: value})


# tables whose entries are all used by iterating the table, and the module that does it
WHOLE = {"tracks": "flow/tracks.py"}


def unread(path):
    """section.key of every leaf key of a template that no module or test names."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if not data or not all(isinstance(table, dict) and table for table in data.values()):
        raise ValueError(f"{path} holds no tables of keys")
    keys = [(section, key) for section, table in data.items() for key in table]
    folders = ("plaid", "flow", "tests")
    text = "\n".join(source.read_text() for folder in folders for source in sorted((template.ROOT / folder).glob("*.py")))
    for own in (unread, test_every_template_key_is_read, test_made_up_key_is_unread):
        text = text.replace(inspect.getsource(own), "")
    found = []
    for section, key in keys:
        if section in WHOLE:
            used = f'"{section}"' in (template.ROOT / WHOLE[section]).read_text()
        else:
            used = any(form in text for form in (f'"{key}"', f"'{key}'", f"{section}:{key}"))
        if not used:
            found.append(f"{section}.{key}")
    return found


def test_every_template_key_is_read():
    assert unread(template.TEMPLATE) == []


def test_made_up_key_is_unread(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(template.TEMPLATE.read_text().replace("[devices]\n", "[devices]\nnokey = 1\n"))
    assert unread(path) == ["devices.nokey"]


@pytest.mark.parametrize("text", [None, "[devices\nw_min = 0.30\n", "", "w_min = 0.30\n"])
def test_key_audit_refuses_a_missing_or_garbled_template(tmp_path, text):
    path = tmp_path / "template.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises((OSError, tomllib.TOMLDecodeError, ValueError)):
        unread(path)
