import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_aggregate", ROOT / "benches" / "make_aggregate.py")
make_aggregate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_aggregate)


def widened():
    text = (ROOT / "tests" / "cases" / "aggregate_cell.spice").read_text()
    return make_aggregate.aggregate([text], "top")


def test_devices_are_widened_and_cells_renamed():
    out = widened()
    assert ".subckt top_x255 a b vss" in out
    assert "X1 a b vss leaf_x255" in out
    assert "XM1 a b vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=255 mm_ok=0" in out
    assert "m=510" in out
    assert "w=4590u" in out and "c=510f" in out


def test_leaf_comes_before_its_parent():
    out = widened()
    assert out.index(".subckt leaf_x255") < out.index(".subckt top_x255")


def test_unknown_device_fails():
    with pytest.raises(make_aggregate.AggregateError):
        make_aggregate.aggregate([".subckt top a\nXR1 a 0 rhigh w=1u l=1u\n.ends\n"], "top")


def test_missing_top_fails():
    with pytest.raises(make_aggregate.AggregateError):
        make_aggregate.aggregate([".subckt leaf a\n.ends\n"], "top")


def test_extracted_wiring_capacitors_are_widened():
    text = (ROOT / "tests" / "cases" / "aggregate_extracted.spice").read_text()
    out = make_aggregate.aggregate([text], "top")
    assert "Cw0 a b 6.375e-13" in out
    assert "Cw1 b vss 306f" in out
    assert "X1 a vss cap_cmim l=18.2u w=4641u mm_ok=0" in out
    assert "pre_layout=0 m=255 mm_ok=0" in out


def test_capacitor_with_parameters_fails():
    with pytest.raises(make_aggregate.AggregateError, match="can't read the capacitor"):
        make_aggregate.aggregate([".subckt top a\nC1 a 0 1f ic=0\n.ends\n"], "top")


# capacitors on the ramp split into groups along the line
def split(groups=(2, 1)):
    text = (ROOT / "tests" / "cases" / "aggregate_line.spice").read_text()
    return make_aggregate.aggregate([text], "top", sum(groups), ("r", groups))


def test_split_net_gets_a_pin_a_group():
    out = split()
    assert ".subckt top_x3 r_1 r_2 a b vss" in out
    assert "X1_1 a r_1 cap_cmim l=18.2u w=36.4u mm_ok=0" in out
    assert "X1_2 a r_2 cap_cmim l=18.2u w=18.2u mm_ok=0" in out
    assert "Cw0_1 r_1 b 5e-15" in out
    assert "Cw0_2 r_2 b 2.5e-15" in out


def test_split_leaves_other_devices_one_copy_of_the_whole():
    out = split()
    assert "Cw1 b vss 3.6f" in out
    assert "m=3 mm_ok=0" in out
    assert out.count("sg13_hv_nmos") == 1


def test_split_net_on_a_transistor_fails():
    text = (ROOT / "tests" / "cases" / "aggregate_line.spice").read_text()
    with pytest.raises(make_aggregate.AggregateError, match="a reaches more than capacitors"):
        make_aggregate.aggregate([text], "top", 3, ("a", (2, 1)))


def test_split_groups_must_add_up_to_the_scale():
    text = (ROOT / "tests" / "cases" / "aggregate_line.spice").read_text()
    with pytest.raises(make_aggregate.AggregateError, match="do not add up to 4"):
        make_aggregate.aggregate([text], "top", 4, ("r", (2, 1)))


def test_split_of_a_missing_pin_fails():
    text = (ROOT / "tests" / "cases" / "aggregate_line.spice").read_text()
    with pytest.raises(make_aggregate.AggregateError, match="no pin c"):
        make_aggregate.aggregate([text], "top", 3, ("c", (2, 1)))


def test_line_groups_hold_the_columns_between_near_and_far():
    assert sum(make_aggregate.LINE_GROUPS) == make_aggregate.LINE_SCALE == 254
