"""benches/logic.py: reading the Icarus logs of nf_ctrl's decode bench and reset test."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


# decode bench

def test_decode_known_answer():
    assert logic.read_decode(case("decode_two_mismatches.log")) == 2


def test_decode_clean_run():
    assert logic.read_decode("decode_done vectors=512 mismatches=0\n") == 0


@pytest.mark.parametrize("edit, message", [
    (("decode_done vectors=512 mismatches=2\n", ""), "did not reach its end"),
    (("vectors=512", "vectors=256"), "256 vectors"),
    (("mismatches=2", "mismatches=3"), "counted 3 mismatches but listed 2"),
    (("mismatches=2", "mismatches=0"), "counted 0 mismatches but listed 2"),
    (("decode_done vectors=512 mismatches=2\n", "decode_done vectors=512 mismatches=2\n" * 2),
     "did not reach its end"),
])
def test_decode_garbled_log_fails(edit, message):
    with pytest.raises(LogicError, match=message):
        logic.read_decode(case("decode_two_mismatches.log").replace(*edit))


def test_decode_empty_log_fails():
    with pytest.raises(LogicError, match="did not reach its end"):
        logic.read_decode("")


# reset test

def test_reset_known_answer():
    # three unknown output bits over two checks
    assert logic.read_reset(case("reset_three_unknown.log")) == 3


def test_reset_clean_run():
    assert logic.read_reset("reset_done checks=513 unknown=0\n") == 0


@pytest.mark.parametrize("edit, message", [
    (("reset_done checks=513 unknown=3\n", ""), "did not reach its end"),
    (("checks=513", "checks=512"), "512 checks"),
    (("unknown=3", "unknown=0"), "counted 0 unknown bits but listed 2"),
])
def test_reset_garbled_log_fails(edit, message):
    with pytest.raises(LogicError, match=message):
        logic.read_reset(case("reset_three_unknown.log").replace(*edit))


def test_reset_count_without_listed_checks_fails():
    with pytest.raises(LogicError, match="counted 4 unknown bits but listed 0"):
        logic.read_reset("reset_done checks=513 unknown=4\n")


# compiler messages

def test_only_the_kit_specify_notices_are_let_through():
    notice = ("/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v:42: "
              "sorry: ifnone with an edge-sensitive path is not supported.")
    other = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v:852: warning: Timing checks are not supported"
    own = "rtl/nf_ctrl.sv:34: sorry: ifnone with an edge-sensitive path is not supported."
    assert logic.compiler_messages(f"{notice}\n\n{notice}\n") == []
    assert logic.compiler_messages(f"{notice}\n{other}\n{own}\n") == [other, own]
