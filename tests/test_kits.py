import pytest

from lofvf.kit import kits


def test_table_holds_the_two_kits():
    assert {name: kit.short for name, kit in kits.KITS.items()} == {
        "sky130": "sky130",
        "ihp-sg13g2": "sg13g2",
    }


def test_pdk_folders():
    assert kits.pdk_folder("sky130") == "sky130A"
    assert kits.pdk_folder("ihp-sg13g2") == "ihp-sg13g2"


@pytest.mark.parametrize("name, expected", [("sky130", "sky130"), ("ihp-sg13g2", "sg13g2")])
def test_short(name, expected):
    assert kits.short(name) == expected


def test_unknown_kit_is_refused_in_one_line():
    with pytest.raises(kits.KitError) as caught:
        kits.short("nokit")
    message = str(caught.value)
    assert "\n" not in message
    assert "nokit" in message
    assert "sky130" in message
    assert "ihp-sg13g2" in message
