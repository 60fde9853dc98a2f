# ==============================================================================
# test_tech.py    Kit look-up and rule values read from the decks
# ==============================================================================

import pytest

from lustrum import tech


def test_unknown_kit_fails():
    with pytest.raises(tech.KitError, match="kit 'nokit' not found"):
        tech.rules("nokit")


def test_rules_of_the_kit():
    rules = tech.rules()
    assert rules.poly_space == 0.21
    assert rules.licon_size == 0.17
    assert rules.met1_area == 0.083
    assert rules.diff_extension == 0.25
    assert rules.poly_endcap == 0.13
    assert rules.licon_gate_space == 0.055


def test_klayout_reader():
    text = '''
poly.space(0.21, euclidian).output("poly.2", "poly.2 : min. poly spacing : 0.21um")
m1.with_area(nil, 0.083).output("m1.6", "m1.6 : min. m1 area : 0.083um²")
nwell.not(x).output("nwell.9", "nwell.9 : HVnwell must be enclosed by hv marker")
'''
    values = tech.read_klayout_rules(text)
    assert values == {"poly.2": 0.21, "m1.6": 0.083}


def test_magic_reader_joins_continued_lines():
    text = '''drc
 width allpoly,polyfill 150 "poly width < %d (poly.1a)"
 spacing allpolynonfet,polyfill \\
\t*ndiff,*pdiff \\
\t75 corner_ok allfets \\
\t"poly spacing to Diffusion < %d (poly.4)"
 edge4way a b 400 ~(c)/a 0 0 "NSDM width < %d (diff/tap.5)"
end
'''
    values = tech.read_magic_rules(text)
    assert values == {"poly.1a": 0.15, "poly.4": 0.075}


def test_magic_reader_needs_a_drc_section():
    with pytest.raises(tech.KitError, match="no drc section"):
        tech.read_magic_rules("tech\nend\n")


def test_a_deck_without_a_needed_rule_fails(tmp_path, monkeypatch):
    deck = tmp_path / "nokit" / "libs.tech" / "klayout" / "drc"
    deck.mkdir(parents=True)
    (deck / "nokit_mr.drc").write_text('x.output("poly.2", "poly.2 : min. poly spacing : 0.21um")\n')
    magic = tmp_path / "nokit" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    (magic / "nokit.tech").write_text("drc\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=r"rule poly\.1a \(poly_width\) not found in the klayout deck"):
        tech.rules("nokit")


def test_snapping():
    assert tech.snap_up(0.2851) == 0.29
    assert tech.snap_up(0.285) == 0.285
    assert tech.snap(0.2849) == 0.285
