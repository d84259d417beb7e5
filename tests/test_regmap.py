#-------------------------------------------------------------------------------
# test_regmap.py  Register map: generated files, checks, other copies
#-------------------------------------------------------------------------------
import copy
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sw"))
import regmap  # noqa: E402


@pytest.fixture(scope="module")
def m():
    return regmap.load()


def reg(m, name):
    return next(r for r in m["reg"] if r["name"] == name)


def test_committed_files_equal_a_fresh_generation(m):
    assert regmap.stale(m) == [], "run python3 sw/regmap.py and commit"


def test_generated_files_say_so(m):
    for path, text in regmap.generated(m).items():
        assert "generated" in text.lower() and regmap.COMMAND in text and regmap.SOURCE in text, path


def test_state_codes_match_the_sequencer(m):
    text = open(os.path.join(ROOT, "rtl", "conrill_seq.sv")).read()
    enum = re.search(r"typedef enum logic \[3:0\] \{(.*?)\}", text, flags=re.S).group(1)
    codes = {name: int(code) for name, code in re.findall(r"(\w+)\s*=\s*4'd(\d+)", enum)}
    values = next(f for f in reg(m, "STATUS")["fields"] if f.get("name") == "STATE")["values"]
    assert codes == {v: k for k, v in enumerate(values)}


def test_logic_bench_copy_matches(m):
    # The logic bench's cocotb cases keep their own copy of the addresses and bits they use.
    sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
    import test_logic as t
    addr = {r["name"]: r["addr"] for r in m["reg"]}
    assert (t.A_CTRL, t.A_NINT, t.A_FRAC, t.A_STATUS) == (addr["CTRL"], addr["N_INT"], addr["FRAC"], addr["STATUS"])
    assert (t.A_PBAND, t.A_PFINE, t.A_PINTEG, t.A_PKHAT, t.A_PHISET) == (
        addr["PRE_BAND"], addr["PRE_FINE"], addr["PRE_INTEG"], addr["PRE_KHAT"], addr["PHI_SET"])
    assert (t.A_KHAT, t.A_GDCO, t.A_TUNE) == (addr["KHAT"], addr["GDCO"], addr["TUNE"])
    bit = {f["name"]: 1 << f["bits"][1] for f in reg(m, "CTRL")["fields"] + reg(m, "STATUS")["fields"]}
    assert (t.CTRL_COMMIT, t.CTRL_RELOCK, t.CTRL_PRESET, t.CTRL_PRESET_CAL) == (
        bit["COMMIT"], bit["RELOCK_EN"], bit["PRESET"], bit["PRESET_CAL"])
    assert (t.ST_LOCK, t.ST_OUT_EN, t.ST_LOL, t.ST_REF, t.ST_CAL_FAIL, t.ST_ACQ_FAIL, t.ST_WR_ERR) == (
        bit["LOCK"], bit["OUT_EN"], bit["LOL"], bit["REF_LOST"], bit["CAL_FAIL"], bit["ACQ_FAIL"], bit["WR_ERR"])


# ---- the generator refuses a broken map ------------------------------------------------------------
def broken(m, edit):
    bad = copy.deepcopy(m)
    edit(bad)
    with pytest.raises(regmap.MapError):
        regmap.check(bad)


def test_duplicate_address(m):
    broken(m, lambda b: reg(b, "KP").update(addr=reg(b, "KI")["addr"]))


def test_overlapping_fields(m):
    broken(m, lambda b: reg(b, "TUNE")["fields"][1].update(bits=[15, 4]))


def test_field_outside_the_word(m):
    broken(m, lambda b: reg(b, "PHI")["fields"][0].update(bits=[32, 0]))


def test_reset_outside_the_range(m):
    broken(m, lambda b: reg(b, "N_INT")["fields"][0].update(reset=25))


def test_range_wider_than_the_field(m):
    broken(m, lambda b: reg(b, "N_INT")["fields"][0].update(max=32))


def test_unknown_access(m):
    broken(m, lambda b: reg(b, "KP")["fields"][0].update(access="RO"))
