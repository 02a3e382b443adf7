"""Kit rule values"""

import json
import os
from pathlib import Path

import pytest

from atoll import kit
from atoll.layout import template
from atoll.layout.template import snap_up

KIT = "ihp-sg13g2"


def real_rules():
    path = Path(os.environ["PDK_ROOT"]) / KIT / kit.KITS[KIT]["rules"]
    return json.loads(path.read_text())["drc_rules"]


def test_rule_returns_the_value_of_the_kit_file(tech):
    rules = real_rules()
    for key in ("Cnt_a", "Cnt_f", "M1_b", "Act_b", "V1_c1"):
        assert tech.kit.rule(key) == float(rules[key])


def test_contacted_pitch_n_is_length_plus_two_cnt_f_plus_cnt_a(tech):
    rules = real_rules()
    expected = snap_up(0.60 + 2 * rules["Cnt_f"] + rules["Cnt_a"])
    assert tech.contacted["n"] == expected == 0.98


def test_contacted_pitch_follows_an_edited_rule_file(fake_pdk):
    root, path = fake_pdk
    rules = real_rules()
    rules["Cnt_f"] = 0.2
    path.write_text(json.dumps({"drc_rules": rules}))
    tech = template.make(kit=kit.load(pdk_root=str(root)))
    assert tech.kit.rule("Cnt_f") == 0.2
    assert tech.contacted["n"] == 1.16
    assert tech.contacted["p"] == 1.06


def test_rule_file_missing_fails_with_its_path(fake_pdk):
    root, path = fake_pdk
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert str(error.value) == f"cannot read rule file {path}: No such file or directory"


def test_rule_file_not_json_fails_with_its_path(fake_pdk):
    root, path = fake_pdk
    path.write_text('{"drc_rules": {"Cnt_a": 0.16,')
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert str(error.value).startswith(f"rule file {path} is garbled: ")


def test_rule_file_without_drc_rules_fails_with_its_path(fake_pdk):
    root, path = fake_pdk
    path.write_text(json.dumps({"rules": real_rules()}))
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert str(error.value) == f"rule file {path} is garbled: 'drc_rules'"


def test_rule_file_with_empty_drc_rules_fails_with_its_path(fake_pdk):
    root, path = fake_pdk
    path.write_text(json.dumps({"drc_rules": {}}))
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert str(error.value) == f"rule file {path} holds no rules"


def test_rule_file_of_binary_bytes_fails_with_its_path(fake_pdk):
    root, path = fake_pdk
    path.write_bytes(b"\xff\xfe\x00\x01 not a rule file")
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert f"rule file {path}" in str(error.value)


def test_kit_nokit_fails_naming_nokit():
    with pytest.raises(kit.KitError) as error:
        kit.load("nokit")
    assert str(error.value) == "unknown kit nokit; this library is drawn for ihp-sg13g2"


def test_kit_not_installed_fails_naming_the_pdk_root(tmp_path):
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(tmp_path))
    assert str(error.value) == f"kit ihp-sg13g2 is not installed under {tmp_path}"


def test_rule_not_a_number_fails_when_asked_for(fake_pdk):
    root, path = fake_pdk
    rules = real_rules()
    rules["Cnt_a"] = "0.16"
    rules["M1_b"] = True
    path.write_text(json.dumps({"drc_rules": rules}))
    loaded = kit.load(pdk_root=str(root))
    assert loaded.rule("Cnt_f") == 0.11
    with pytest.raises(kit.KitError) as error:
        loaded.rule("Cnt_a")
    assert str(error.value) == "ihp-sg13g2: rule Cnt_a is not a number ('0.16')"
    with pytest.raises(kit.KitError) as error:
        loaded.rule("M1_b")
    assert str(error.value) == "ihp-sg13g2: rule M1_b is not a number (True)"


def test_rule_not_in_the_file_fails_naming_the_rule(tech):
    with pytest.raises(kit.KitError) as error:
        tech.kit.rule("Cnt_zz")
    assert str(error.value) == "ihp-sg13g2: rule Cnt_zz is not in the kit's rule file"


# Substrate capacitances from Magic's extraction rules
def test_capacitances_are_the_first_nominal_values_of_the_extraction_rules(tech):
    assert tech.kit.capacitance == {"GatPoly": (87.433, 44.537), "Metal1": (35.015, 39.585), "Metal2": (18.18, 34.798)}


def real_extraction():
    return (Path(os.environ["PDK_ROOT"]) / KIT / kit.KITS[KIT]["extraction"]).read_text()


def write_rules_and(fake_pdk, extraction):
    root, path = fake_pdk
    path.write_text(json.dumps({"drc_rules": real_rules()}))
    target = root / KIT / kit.KITS[KIT]["extraction"]
    if extraction is None:
        target.unlink()
    else:
        target.write_text(extraction)
    return root, target


def test_extraction_rules_missing_fail_with_their_path(fake_pdk):
    root, target = write_rules_and(fake_pdk, None)
    with pytest.raises(kit.KitError, match=f"cannot read extraction rules {target}"):
        kit.load(pdk_root=str(root))


def test_extraction_rules_without_a_layer_fail_naming_it(fake_pdk):
    text = "\n".join(line for line in real_extraction().split("\n") if "defaultperimeter   allm2" not in line)
    root, target = write_rules_and(fake_pdk, text)
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert str(error.value) == f"extraction rules {target} give no defaultperimeter for allm2 metal2"


def test_extraction_rules_with_a_garbled_value_fail(fake_pdk):
    text = real_extraction().replace("defaultareacap     allpoly active 87.433", "defaultareacap     allpoly active 87,433", 1)
    root, target = write_rules_and(fake_pdk, text)
    with pytest.raises(kit.KitError) as error:
        kit.load(pdk_root=str(root))
    assert str(error.value) == f"extraction rules {target}: defaultareacap allpoly active is not a number (87,433)"
