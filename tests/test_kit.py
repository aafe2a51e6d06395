"""Process kit tests"""

import os
from pathlib import Path

import pytest

from echolattice import kit as kit_module
from echolattice.kit import Kit, KitError, known_kits

KITS = {
    "sky130A": {
        "signoff_kit": "sky130",
        "device_source": "magic",
        "vdd": 1.8,
        "pmos": "sky130_fd_pr__pfet_01v8",
        "nmos": "sky130_fd_pr__nfet_01v8",
        "cap": "sky130_fd_pr__cap_mim_m3_1",
        "density": 2.0,
        "layers": {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
                   "li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)},
        "rules": {"licon_size": 0.17, "tap_width": 0.41, "tap_distance": 15.0, "met1_width": 0.14},
        "paths": ("magicrc", "pdk_dir"),
    },
    "ihp-sg13g2": {
        "signoff_kit": "ihp-sg13g2",
        "device_source": "klayout",
        "vdd": 1.2,
        "pmos": "sg13_lv_pmos",
        "nmos": "sg13_lv_nmos",
        "cap": "cap_cmim",
        "density": 1.5,
        "layers": {"nwell": (31, 0), "diff": (1, 0), "poly": (5, 0), "cont": (6, 0), "met1": (8, 0),
                   "met2": (10, 0), "met3": (30, 0)},
        "rules": {"cont_size": 0.16, "tap_distance": 20.0, "met1_width": 0.16},
        "paths": ("klayout_path", "pdk_dir"),
    },
}

# Rules that the generators read on every kit
COMMON_RULES = ("nwell_enclose_pdiff", "tap_distance", "met1_width", "met1_space", "via1_size", "met2_width",
                "met2_space")


# Loading

@pytest.mark.parametrize("name", sorted(KITS))
def test_kit_loads(name):
    expected = KITS[name]
    kit = Kit(name)
    print(f"{name}: signoff kit {kit.signoff_kit}, vdd {kit.vdd} V, {len(kit.layers)} layers, {len(kit.rules)} rules")
    assert kit.name == name
    assert kit.signoff_kit == expected["signoff_kit"]
    assert kit.device_source == expected["device_source"]
    assert kit.vdd == pytest.approx(expected["vdd"])
    assert kit.supply["vdd_min"] == pytest.approx(0.9 * expected["vdd"])
    assert kit.supply["vdd_max"] == pytest.approx(1.1 * expected["vdd"])
    assert kit.device_name("pmos") == expected["pmos"]
    assert kit.device_name("nmos") == expected["nmos"]
    assert kit.device_name("cap") == expected["cap"]
    assert kit.cap_density == pytest.approx(expected["density"])


def test_known_kits():
    print(f"known kits: {', '.join(known_kits())}")
    assert known_kits() == sorted(KITS)


@pytest.mark.parametrize("name", sorted(KITS))
def test_layers(name):
    kit = Kit(name)
    for key, pair in KITS[name]["layers"].items():
        print(f"{name}: {key} = {kit.layer(key)}")
        assert kit.layer(key) == pair

    # Check every layer is a distinct GDS pair
    for key, (layer, datatype) in kit.layers.items():
        assert isinstance(layer, int) and isinstance(datatype, int), key
        assert 0 <= layer < 65536 and 0 <= datatype < 65536, key
    pairs = list(kit.layers.values())
    assert len(set(pairs)) == len(pairs), f"{name} maps two layer names to one GDS pair"


@pytest.mark.parametrize("name", sorted(KITS))
def test_rules(name):
    kit = Kit(name)
    for key, value in KITS[name]["rules"].items():
        print(f"{name}: {key} = {kit.rule(key)} um")
        assert kit.rule(key) == pytest.approx(value)
    for key in COMMON_RULES:
        assert kit.rule(key) > 0, key
    for key, value in kit.rules.items():
        assert isinstance(value, (int, float)) and value > 0, key


@pytest.mark.parametrize("name", sorted(KITS))
def test_paths_under_pdk_root(name):
    kit = Kit(name)
    for key in KITS[name]["paths"]:
        path = Path(kit.path(key))
        print(f"{name}: {key} = {path}")
        assert path.is_relative_to(os.environ["PDK_ROOT"])
        assert path.exists(), f"{name}: {key} points to a missing {path}"


def test_snap_to_grid():
    kit = Kit("sky130A")
    print(f"sky130A grid {kit.grid} um")
    assert kit.snap(0.4213) == pytest.approx(0.42)
    assert kit.snap(0.4238) == pytest.approx(0.425)
    assert kit.snap(-1.0024) == pytest.approx(-1.0)


# Errors

def test_unknown_kit_lists_known_kits():
    with pytest.raises(KitError) as caught:
        Kit("nokit")
    message = str(caught.value)
    print(f"nokit: {message}")
    assert "nokit" in message
    for name in KITS:
        assert name in message
    assert isinstance(caught.value, ValueError)


@pytest.mark.parametrize("name", sorted(KITS))
def test_missing_layer(name):
    kit = Kit(name)
    with pytest.raises(KitError) as caught:
        kit.layer("nolayer")
    print(f"{name}: {caught.value}")
    assert "nolayer" in str(caught.value)
    assert name in str(caught.value)


def test_sky130_layer_name_missing_on_ihp():
    kit = Kit("ihp-sg13g2")
    with pytest.raises(KitError) as caught:
        kit.layer("licon")
    print(f"ihp-sg13g2: {caught.value}")
    assert "licon" in str(caught.value)


@pytest.mark.parametrize("name", sorted(KITS))
def test_missing_rule(name):
    kit = Kit(name)
    with pytest.raises(KitError) as caught:
        kit.rule("norule")
    print(f"{name}: {caught.value}")
    assert "norule" in str(caught.value)
    assert name in str(caught.value)


def test_missing_path_and_device_kind():
    kit = Kit("sky130A")
    with pytest.raises(KitError) as caught:
        kit.path("nopath")
    print(f"sky130A: {caught.value}")
    assert "nopath" in str(caught.value)
    with pytest.raises(KitError) as caught:
        kit.device_name("bjt")
    print(f"sky130A: {caught.value}")
    assert "bjt" in str(caught.value)
    assert "pmos" in str(caught.value) and "nmos" in str(caught.value)


def test_path_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit = Kit("sky130A")
    with pytest.raises(KitError) as caught:
        kit.path("magicrc")
    print(f"sky130A without PDK_ROOT: {caught.value}")
    assert "PDK_ROOT" in str(caught.value)


def test_kit_file_without_rules(tmp_path, monkeypatch):
    text = (kit_module.KIT_DIR / "sky130A.toml").read_text()
    text = text.replace('name = "sky130A"', 'name = "nokit"')
    text = text[:text.index("[rules]")]
    (tmp_path / "nokit.toml").write_text(text)
    monkeypatch.setattr(kit_module, "KIT_DIR", tmp_path)
    print("nokit.toml without its [rules] table")
    with pytest.raises(KitError) as caught:
        Kit("nokit")
    print(f"nokit: {caught.value}")
    assert "rules" in str(caught.value)


# Contact stack and device lines

def test_contact_stacks():
    expected = {"sky130A": (["licon", "mcon"], ["li1", "met1"], "tap", 0.33, ("psdm", "nsdm")),
                "ihp-sg13g2": (["cont"], ["met1"], "diff", 0.26, ("psd", ""))}
    for name, (cuts, conductors, tap, strap, implants) in expected.items():
        kit = Kit(name)
        stack = kit.contacts()
        print(f"{name}: cuts {[cut.layer for cut in stack.cuts]} on {stack.conductors}, tap {stack.tap}, "
              f"strap {stack.strap(kit):.3f} um, implants {stack.kind('psub').implant!r} and {stack.kind('nwell').implant!r}")
        assert [cut.layer for cut in stack.cuts] == cuts
        assert stack.conductors == conductors
        assert stack.tap == tap
        assert stack.strap(kit) == pytest.approx(strap)
        assert (stack.kind("psub").implant, stack.kind("nwell").implant) == implants


def test_ihp_strap_from_rules():
    kit = Kit("ihp-sg13g2")
    stack = kit.contacts()
    cut = stack.first
    print(f"ihp-sg13g2: Cont {cut.size} um, Metal1 enclosure {cut.enclose} um, Activ enclosure {stack.tap_enclose} um")
    assert stack.strap(kit) == pytest.approx(cut.size + 2 * cut.enclose)
    assert kit.rule("tap_width") >= cut.size + 2 * stack.tap_enclose


def test_kit_file_without_contact_table(tmp_path, monkeypatch):
    text = (kit_module.KIT_DIR / "sky130A.toml").read_text()
    text = text.replace('name = "sky130A"', 'name = "nokit"').replace('stack = [["licon", "li1"], ["mcon", "met1"]]', "")
    (tmp_path / "nokit.toml").write_text(text)
    monkeypatch.setattr(kit_module, "KIT_DIR", tmp_path)
    kit = Kit("nokit")
    with pytest.raises(KitError) as caught:
        kit.contacts()
    print(f"nokit without a contact stack: {caught.value}")
    assert "contact" in str(caught.value)


def test_device_lines():
    lines = {name: Kit(name).mos_params(4, 0.5, 2, 3) for name in KITS}
    print(f"device lines: {lines}")
    assert lines["sky130A"] == "W=4 L=0.5 nf=2 m=3"
    assert lines["ihp-sg13g2"] == "w=4u l=0.5u ng=2 m=3"


@pytest.mark.parametrize("name", sorted(KITS))
def test_device_kind(name):
    kit = Kit(name)
    for kind in ("pmos", "nmos", "cap"):
        assert kit.device_kind(kit.device_name(kind)) == kind
    with pytest.raises(KitError) as caught:
        kit.device_kind("nomodel")
    print(f"{name}: {caught.value}")
    assert "nomodel" in str(caught.value)
