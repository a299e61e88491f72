"""Tests of the finger merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_fingers import MergeError, merge, schematic_names, value  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[words[0]] = (words[1:5], {key: text for key, text in params.items()})
    return found


def test_fingers_in_either_orientation_become_one_device():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    merged, fingers, count = merge(lines)
    assert (fingers, count) == (6, 3)
    found = devices(merged)
    pins, params = found["X0"]
    assert pins == ["a", "g", "b", "vss"]
    assert params["ng"] == "3"
    assert value(params["w"]) == pytest.approx(14e-6)
    # X1 has its drain on b, so its 3p source area lands on a
    assert value(params["ad"]) == pytest.approx(1e-12 + 3e-12 + 1e-12)
    assert value(params["as"]) == pytest.approx(2e-12 + 1e-12 + 2e-12)
    assert value(params["pd"]) == pytest.approx(6e-6 + 12e-6 + 6e-6)
    assert value(params["ps"]) == pytest.approx(10e-6 + 6e-6 + 10e-6)
    assert params["l"] == "0.5u"


def test_other_gates_lengths_and_lines_stay_apart():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    merged, _, _ = merge(lines)
    found = devices(merged)
    assert found["X3"][1]["ng"] == "2"
    assert value(found["X3"][1]["w"]) == pytest.approx(10e-6)
    assert found["X5"][1]["ng"] == "1"
    assert found["X5"][1]["l"] == "1u"
    assert "X6 a b cap_cmim l=12.9u w=12.9u" in merged
    assert "Cw0 a b 1.5e-15" in merged
    assert merged[-1] == ".ends fingers"


def test_merged_devices_take_the_schematic_names_and_drains():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    names = schematic_names((CASES / "fingers_schematic.spice").read_text().splitlines())
    merged, _, _ = merge(lines, names)
    found = devices(merged)
    # the schematic draws MN1 from b to a, so the merged device turns round with its junctions
    pins, params = found["XMN1"]
    assert pins == ["b", "g", "a", "vss"]
    assert value(params["pd"]) == pytest.approx(10e-6 + 6e-6 + 10e-6)
    assert value(params["ps"]) == pytest.approx(6e-6 + 12e-6 + 6e-6)
    # a length of 1 um tells MN2 from MN1 on the same nets
    assert found["XMN2"][1]["l"] == "1u"
    # MP1 and MP2 share nets and length, so neither name can be given
    assert "X3" in found and not {"XMP1", "XMP2"} & set(found)
    assert "X0" not in found and "X5" not in found


def test_a_name_already_in_the_extraction_is_not_given_twice():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    names = {key: ("X3", drain) for key, (name, drain) in
             schematic_names((CASES / "fingers_schematic.spice").read_text().splitlines()).items()}
    found = devices(merge(lines, names)[0])
    assert set(found) == {"X0", "X3", "X5"}


def test_a_schematic_line_without_a_length_fails():
    with pytest.raises(MergeError):
        schematic_names(["XM1 a g b vss sg13_lv_nmos w=5u ng=1"])


def test_numbers_and_their_suffixes():
    assert value("5.5u") == pytest.approx(5.5e-6)
    assert value("1.045p") == pytest.approx(1.045e-12)
    assert value("2meg") == pytest.approx(2e6)
    with pytest.raises(MergeError):
        value("5.5x")


def test_garbled_lines_fail():
    with pytest.raises(MergeError):
        merge(["X0 a g b vss sg13_lv_nmos w=5u l=0.5u ad"])
    with pytest.raises(MergeError):
        merge(["X0 a g b vss sg13_lv_nmos l=0.5u"])
    with pytest.raises(MergeError):
        merge(["X0 a g b vss sg13_lv_nmos w=5u l=0.5u ad=1q"])


def test_missing_and_empty_inputs_fail(tmp_path):
    print("merge_fingers: missing and empty inputs")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "not found" in done.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty a b\nCw0 a b 1f\n.ends empty\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no MOS" in done.stderr
    print("merge_fingers: a missing and an empty schematic")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "fingers.spice"), str(tmp_path / "out"),
                           str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "not found" in done.stderr
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "fingers.spice"), str(tmp_path / "out"),
                           str(empty)], capture_output=True, text=True)
    assert done.returncode != 0 and "no MOS" in done.stderr
