"""Kit loader"""

from importlib import resources

import pytest

from ensign_poles.kit import REQUIRED, KitError, load_kit, read_kit


def shipped_text():
    return (resources.files("ensign_poles") / "kits" / "sky130.toml").read_text()


def test_sky130_loads(sky130):
    print("loading sky130")
    assert sky130.layer("met1") == (68, 20)
    assert sky130.rule("poly", "width") == pytest.approx(0.15)
    assert sky130.devices["pfet_lvt"] == "sky130_fd_pr__pfet_01v8_lvt"


def test_every_required_key_is_shipped(sky130):
    for table, keys in REQUIRED.items():
        print("table", table)
        section = sky130.rules[table.split(".", 1)[1]] if table.startswith("rules.") else getattr(sky130, table)
        assert set(keys) <= set(section)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        read_kit(tmp_path / "absent.toml")


def test_garbled_file_is_refused(cases):
    with pytest.raises(KitError, match="not valid TOML"):
        read_kit(cases / "kit_garbled.toml")


@pytest.mark.parametrize("line, named", [("space = 0.14\n", "rules.met1.space"), ("lvtn = [125, 44]\n", "layers.lvtn")])
def test_missing_key_is_named(tmp_path, line, named):
    text = shipped_text()
    if named == "rules.met1.space":
        head, tail = text.split("[rules.met1]\n")
        text = head + "[rules.met1]\n" + tail.replace(line, "", 1)
    else:
        text = text.replace(line, "", 1)
    path = tmp_path / "cut.toml"
    path.write_text(text)
    print("reading a kit without", named)
    with pytest.raises(KitError, match=named.replace(".", r"\.")):
        read_kit(path)


def test_bad_layer_pair_is_refused(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(shipped_text().replace("met2 = [69, 20]", "met2 = [69]", 1))
    with pytest.raises(KitError, match="layers.met2"):
        read_kit(path)


def test_unknown_rule_lookup_is_named(sky130):
    with pytest.raises(KitError, match="poly.nothing"):
        sky130.rule("poly", "nothing")


def test_snap(sky130):
    assert sky130.snap(0.1234) == pytest.approx(0.125)
    assert sky130.snap_up(0.1201) == pytest.approx(0.125)
    assert sky130.snap_up(0.12) == pytest.approx(0.12)
