#-------------------------------------------------------------------------------
# params.py  Reading and checking the model's parameter dict
#-------------------------------------------------------------------------------
import json
import math

import numpy as np

NBANDS = 32
BUFFERS = ("ref_buf", "retime_ff", "out_buf")
PUSHED = ("ref_buf", "tdc", "retime_ff", "out_buf")
DCO_GROUPS = ("bias_reference", "filter", "base_cell", "cascode", "ring", "fine_cells")


class ParamError(ValueError):
    """A parameter dict the model cannot use."""


def _get(d, key, where):
    if not isinstance(d, dict):
        raise ParamError(f"{where} is not a table")
    if key not in d:
        raise ParamError(f"missing key {where}.{key}")
    return d[key]


def _number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ParamError(f"{where} is not a number: {x!r}")
    if not math.isfinite(x):
        raise ParamError(f"{where} is not finite: {x!r}")
    return float(x)


def _vector(x, where, n=None, positive=False, increasing=False):
    if not isinstance(x, list) or not x:
        raise ParamError(f"{where} is not a non-empty list")
    v = np.array([_number(e, f"{where}[{i}]") for i, e in enumerate(x)])
    if n is not None and len(v) != n:
        raise ParamError(f"{where} has {len(v)} values, {n} expected")
    if positive and np.any(v <= 0):
        raise ParamError(f"{where} holds a value <= 0")
    if increasing and np.any(np.diff(v) <= 0):
        raise ParamError(f"{where} is not strictly increasing")
    return v


def _spectrum(d, where):
    off = _vector(_get(d, "offsets_hz", where), f"{where}.offsets_hz", positive=True, increasing=True)
    l_dbc = _vector(_get(d, "l_dbc_hz", where), f"{where}.l_dbc_hz", n=len(off))
    if np.any(l_dbc >= 0):
        raise ParamError(f"{where}.l_dbc_hz holds a level >= 0 dBc/Hz")
    return {"offsets_hz": off, "l_dbc_hz": l_dbc}


def _dco_pn(pn, measured):
    """The DCO's phase noise: the total at each offset, its split by source (required of a measured dict,
    optional in a file) and L at 1 MHz normalised to 6 GHz (from the total where the file has none)."""
    out = _spectrum(pn, "dco_pn")
    out["f_hz"] = _number(_get(pn, "f_hz", "dco_pn"), "dco_pn.f_hz")
    if out["f_hz"] <= 0:
        raise ParamError("dco_pn.f_hz must be positive")
    off, total = out["offsets_hz"], out["l_dbc_hz"]
    if measured:
        for key in ("by_source", "l_1mhz_6ghz_dbc_hz"):
            _get(pn, key, "dco_pn")
    if "by_source" in pn:
        by = pn["by_source"]
        if not isinstance(by, dict) or sorted(by) != sorted(DCO_GROUPS):
            raise ParamError(f"dco_pn.by_source must hold the groups {', '.join(DCO_GROUPS)}")
        out["by_source"] = {}
        for g in DCO_GROUPS:
            v = _vector(by[g], f"dco_pn.by_source.{g}", n=len(off))
            if np.any(v >= 0):
                raise ParamError(f"dco_pn.by_source.{g} holds a level >= 0 dBc/Hz")
            out["by_source"][g] = v
        summed = 10 * np.log10(sum(10 ** (v / 10) for v in out["by_source"].values()))
        if np.any(np.abs(summed - total) > 0.01):
            raise ParamError("dco_pn.by_source does not add up to dco_pn.l_dbc_hz")
    at_1mhz = None
    if off[0] <= 1e6 <= off[-1]:
        at_1mhz = float(np.interp(6.0, np.log10(off), total)) + 20 * math.log10(6e9 / out["f_hz"])
    if "l_1mhz_6ghz_dbc_hz" in pn:
        v = _number(pn["l_1mhz_6ghz_dbc_hz"], "dco_pn.l_1mhz_6ghz_dbc_hz")
        if at_1mhz is None or abs(v - at_1mhz) > 0.01:
            raise ParamError("dco_pn.l_1mhz_6ghz_dbc_hz is not dco_pn.l_dbc_hz at 1 MHz moved to 6 GHz")
        out["l_1mhz_6ghz_dbc_hz"] = v
    elif at_1mhz is not None:
        out["l_1mhz_6ghz_dbc_hz"] = at_1mhz
    else:
        raise ParamError("dco_pn.offsets_hz does not reach 1 MHz and the file gives no l_1mhz_6ghz_dbc_hz")
    return out


def _trims(tr):
    """The range trim picks: the table's trim, the centre frequencies read and each channel's trim."""
    out = {}
    k = _get(tr, "table_trim", "trims")
    if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k <= 7:
        raise ParamError("trims.table_trim must be a trim 0..7")
    out["table_trim"] = k
    read = _get(tr, "centre_hz", "trims")
    if not isinstance(read, dict) or not read:
        raise ParamError("trims.centre_hz must map trims to frequencies")
    out["centre_hz"] = {}
    for key, v in read.items():
        if not key.isdigit() or not 0 <= int(key) <= 7:
            raise ParamError(f"trims.centre_hz: '{key}' is not a trim 0..7")
        out["centre_hz"][int(key)] = _number(v, f"trims.centre_hz.{key}")
        if out["centre_hz"][int(key)] <= 0:
            raise ParamError(f"trims.centre_hz.{key} is not positive")
    if k not in out["centre_hz"]:
        raise ParamError("trims.centre_hz does not hold the table's trim")
    out["channel_trim"] = []
    for row in _get(tr, "channel_trim", "trims"):
        if not isinstance(row, list) or len(row) != 2 or row[1] not in out["centre_hz"]:
            raise ParamError(f"trims.channel_trim: {row!r} is not [N, a trim that was read]")
        out["channel_trim"].append((_number(row[0], "trims.channel_trim N"), row[1]))
    if "trim_ratio" in tr:
        out["trim_ratio"] = _vector(tr["trim_ratio"], "trims.trim_ratio", n=8, positive=True)
    return out


def check(raw, measured=False):
    """The parameter dict as arrays, or ParamError naming the first fault. measured: the dict comes
    from the block measurements, which give every field (a file may lack the newer ones)."""
    p = {}
    p["corner"] = _get(raw, "corner", "params")
    if not isinstance(p["corner"], str) or not p["corner"]:
        raise ParamError("params.corner is not a name")
    p["wire"] = _number(_get(raw, "wire", "params"), "params.wire")
    p["vdd"] = _number(_get(raw, "vdd", "params"), "params.vdd")
    p["temp_c"] = _number(_get(raw, "temp_c", "params"), "params.temp_c")
    p["f_ref_hz"] = _number(_get(raw, "f_ref_hz", "params"), "params.f_ref_hz")
    if p["f_ref_hz"] <= 0 or p["vdd"] <= 0:
        raise ParamError("params.f_ref_hz and params.vdd must be positive")

    # tuning table
    t = _get(raw, "tuning", "params")
    codes = _vector(_get(t, "codes", "tuning"), "tuning.codes", increasing=True)
    if codes[0] < 0 or codes[-1] > 255 or np.any(codes != np.round(codes)) or len(codes) < 3:
        raise ParamError("tuning.codes must be at least three whole fine codes in 0..255")
    rows = _get(t, "f_hz", "tuning")
    if not isinstance(rows, list) or len(rows) != NBANDS:
        raise ParamError(f"tuning.f_hz must hold {NBANDS} bands")
    f = np.array([_vector(r, f"tuning.f_hz[{b}]", n=len(codes), positive=True, increasing=True)
                  for b, r in enumerate(rows)])
    p["tuning"] = {"codes": codes, "f_hz": f}
    if "trims" in raw:
        p["trims"] = _trims(raw["trims"])

    # supply and delay pushes
    dp = _get(raw, "dco_push", "params")
    fp = _vector(_get(dp, "f_hz", "dco_push"), "dco_push.f_hz", positive=True, increasing=True)
    p["dco_push"] = {"f_hz": fp, "s_per_v": _vector(_get(dp, "s_per_v", "dco_push"), "dco_push.s_per_v",
                                                     n=len(fp))}
    dl = _get(raw, "delay_push_s_per_v", "params")
    p["delay_push_s_per_v"] = {k: _number(_get(dl, k, "delay_push_s_per_v"), f"delay_push_s_per_v.{k}")
                               for k in PUSHED}

    # noise
    p["dco_pn"] = _dco_pn(_get(raw, "dco_pn", "params"), measured)
    bp = _get(raw, "buf_pn", "params")
    p["buf_pn"] = {}
    for k in BUFFERS:
        e = _get(bp, k, "buf_pn")
        p["buf_pn"][k] = _spectrum(e, f"buf_pn.{k}")
        if "f_hz" in e:
            p["buf_pn"][k]["f_hz"] = _number(e["f_hz"], f"buf_pn.{k}.f_hz")

    # converter
    td = _get(raw, "tdc", "params")
    p["tdc"] = {"step_s": _number(_get(td, "step_s", "tdc"), "tdc.step_s"),
                "noise_s_rms": _number(_get(td, "noise_s_rms", "tdc"), "tdc.noise_s_rms")}
    if not 0 < p["tdc"]["step_s"] < 100e-12 or p["tdc"]["noise_s_rms"] < 0:
        raise ParamError("tdc.step_s must lie in (0, 100 ps) and tdc.noise_s_rms must be >= 0")
    ec = _get(td, "err_curve", "tdc")
    iv = _vector(_get(ec, "interval_s", "tdc.err_curve"), "tdc.err_curve.interval_s", increasing=True)
    p["tdc"]["err_curve"] = {"interval_s": iv,
                             "err_s": _vector(_get(ec, "err_s", "tdc.err_curve"), "tdc.err_curve.err_s",
                                              n=len(iv))}

    if "fine_lsb_hz" in raw:
        p["fine_lsb_hz"] = _number(raw["fine_lsb_hz"], "params.fine_lsb_hz")
    return p


def load(path):
    """Read and check a parameter file (JSON)."""
    try:
        with open(path) as fh:
            raw = json.load(fh)
    except FileNotFoundError:
        raise ParamError(f"parameter file {path} is missing")
    except json.JSONDecodeError as e:
        raise ParamError(f"parameter file {path} is not JSON: {e}")
    return check(raw)
