#-------------------------------------------------------------------------------
# plant.py  Cycle-level plant around the logic: DCO, divider, converter
#-------------------------------------------------------------------------------
import bisect
import json
import math
import random

T_SAT_S = 1.5e-9          # converter's linear range, each sign
RT_HIGH_S = 1.0e-9        # div_rt high time
PRESCALE = 2              # ckp = ckv / 2 while the MMD is held
REL_STEP_MAX = 0.05       # bias filter release: largest relative step accepted

# range trim: f(trim, band, code) = f(band, code at TRIM_REF) x ratio[trim] / ratio[TRIM_REF]
TRIM_RATIO = [1.0, 1.197, 1.383, 1.560, 1.746, 2.081, 2.396, 2.685]   # tt, band 18, code 128, Rr 5k
TRIM_TAU_S = 13e-9        # bias settling after a trim change (the bypassed replica node, tt)
TRIM_REF = 4              # trim of the tuning table (the decks' preset)
TRIM_PIECE_S = 0.25e-9    # frequency held constant over pieces this long while the bias settles
TRIM_SETTLED = 20         # time constants after which the settle is complete


def load_params(path):
    with open(path) as f:
        p = json.load(f)
    check_params(p)
    return p


def check_params(p):
    for key in ("f_ref_hz", "tuning", "tdc_step_s", "tdc_noise_s"):
        if key not in p:
            raise ValueError(f"plant parameters: no {key}")
    tun = p["tuning"]
    if len(tun.get("f_hz", [])) != 32:
        raise ValueError("plant parameters: tuning.f_hz needs 32 bands")
    for band in tun["f_hz"]:
        if len(band) != len(tun["codes"]):
            raise ValueError("plant parameters: a band's f_hz does not match codes")
    step = p.get("dco_release_step", 0.0)
    tau = p.get("dco_filter_tau_s", 10e-6)
    for key, v in (("dco_release_step", step), ("dco_filter_tau_s", tau)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"plant parameters: {key} is not a finite number ({v!r})")
    if abs(step) >= REL_STEP_MAX:
        raise ValueError(f"plant parameters: |dco_release_step| {abs(step):g} is not below {REL_STEP_MAX:g}")
    if tau <= 0:
        raise ValueError(f"plant parameters: dco_filter_tau_s {tau:g} is not positive")
    ratio = p.get("trim_ratio", TRIM_RATIO)
    if (not isinstance(ratio, list) or len(ratio) != 8
            or any(isinstance(r, bool) or not isinstance(r, (int, float)) or not math.isfinite(r) or r <= 0
                   for r in ratio)):
        raise ValueError(f"plant parameters: trim_ratio needs 8 positive finite numbers ({ratio!r})")
    if ratio[0] != 1.0:
        raise ValueError(f"plant parameters: trim_ratio[0] is {ratio[0]!r}, not 1")
    ttau = p.get("trim_tau_s", TRIM_TAU_S)
    if isinstance(ttau, bool) or not isinstance(ttau, (int, float)) or not math.isfinite(ttau) or ttau <= 0:
        raise ValueError(f"plant parameters: trim_tau_s is not a positive finite number ({ttau!r})")
    for key in ("fine_gain", "cal_drift_s"):
        v = p.get(key, 0.0)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"plant parameters: {key} is not a finite number ({v!r})")
    rel = p.get("div_release")
    if rel is not None:
        for key in ("fixed_s", "periods"):
            v = rel.get(key) if isinstance(rel, dict) else None
            if (not isinstance(v, list) or len(v) != 2
                    or any(isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) for x in v)):
                raise ValueError(f"plant parameters: div_release.{key} needs 2 finite numbers ({v!r})")
        if any(x < 0 for x in rel["periods"]):
            raise ValueError(f"plant parameters: div_release.periods holds a negative count ({rel['periods']!r})")
    tref = p.get("trim_ref", TRIM_REF)
    if isinstance(tref, bool) or not isinstance(tref, int) or not 0 <= tref <= 7:
        raise ValueError(f"plant parameters: trim_ref is not a trim 0..7 ({tref!r})")


def stage_outputs(s):
    """Five stage outputs of the inverting ring in state s (0..9), as the converter's p bits."""
    if s == 0:
        j = 0
    elif s <= 5:
        j = (1 << s) - 1
    else:
        j = 0b11111 & ~((1 << (s - 5)) - 1)
    return j ^ 0b01010


class Plant:
    """One reference cycle at a time. Times in seconds from the first reference edge."""

    def __init__(self, params, seed=1):
        check_params(params)
        self.p = params
        self.f_ref = params["f_ref_hz"]
        self.t_ref = 1.0 / self.f_ref
        self.codes = params["tuning"]["codes"]
        self.f_tab = params["tuning"]["f_hz"]
        self.step = params["tdc_step_s"]
        self.noise = params["tdc_noise_s"]
        self.drift = params.get("kdco_drift_per_c", 0.0)
        self.rel_step = params.get("dco_release_step", 0.0)
        self.rel_tau = params.get("dco_filter_tau_s", 10e-6)
        self.trim_ratio = list(params.get("trim_ratio", TRIM_RATIO))
        self.trim_tau = params.get("trim_tau_s", TRIM_TAU_S)
        self.trim_ref = params.get("trim_ref", TRIM_REF)
        self.fine_gain = params.get("fine_gain", 1.0)      # fine tuning about code 128: 0 dead, < 0 reversed
        self.cal_drift = params.get("cal_drift_s", 0.0)    # each cal window this much longer than the last
        self.cal_extra = 0.0
        self.rng = random.Random(seed)
        self.scale = 1.0              # supply step: frequency factor
        self.temp_c = 0.0             # drift from the start, degrees
        self.tdc_stuck = False
        self.force_sat = False        # every window saturates late
        self.bump_s = 0.0             # added to the next converter read alone (latency measurement)
        # DCO, its bias filter bypassed until released
        self.rel = False
        self.t_rel = 0.0
        self.theta = self.rng.random()   # cycles
        self.t = 0.0
        # range trim: the bias moves from r_from to r_to from t_trim
        self.trim = self.trim_ref
        self.r_from = self.r_to = self.trim_ratio[self.trim_ref]
        self.t_trim = 0.0
        self.f = self.freq(16, 128)
        self.f_code = self.f
        # divider: release latency (fixed part, DCO periods) for each phase of the free-running prescaler
        rel = params.get("div_release")
        self.rel_draw = rel is not None
        self.rel_fixed = list(rel["fixed_s"]) if rel else [0.0, 0.0]
        self.rel_periods = list(rel["periods"]) if rel else [0.0, 0.0]
        self.d_fixed = 0.0
        self.running = False
        self.start_pending = False
        self.next_edge = None         # theta of the next output edge
        self.div_edges = []           # times of output edges
        # div_cnt
        self.gate = False
        self.theta_g = self.rng.random() * 2048
        # converter
        self.th1 = 0.37
        self.th2 = 0.61
        self.cal_odd = False
        self.raw = 0
        self.last_interval = 0.0

    # ---- DCO -------------------------------------------------------------------------------------
    def freq(self, band, fine):
        """At the trim in use, as its bias stands now."""
        return self.freq_code(band, fine) * self.trim_factor(self.t)

    def freq_code(self, band, fine):
        """At the reference trim."""
        row = self.f_tab[band]
        i = bisect.bisect_right(self.codes, fine) - 1
        i = max(0, min(i, len(self.codes) - 2))
        c0, c1 = self.codes[i], self.codes[i + 1]
        f = row[i] + (row[i + 1] - row[i]) * (fine - c0) / (c1 - c0)
        if self.fine_gain != 1.0:
            j = max(0, min(bisect.bisect_right(self.codes, 128) - 1, len(self.codes) - 2))
            f128 = row[j] + (row[j + 1] - row[j]) * (128 - self.codes[j]) / (self.codes[j + 1] - self.codes[j])
            f = f128 + self.fine_gain * (f - f128)
        return f * self.scale * (1.0 + self.drift * self.temp_c) * self.rel_factor()

    def trim_factor(self, t):
        r = self.r_to + (self.r_from - self.r_to) * math.exp(-max(t - self.t_trim, 0.0) / self.trim_tau)
        return r / self.trim_ratio[self.trim_ref]

    def trim_settling(self):
        return self.r_from != self.r_to and self.t - self.t_trim < TRIM_SETTLED * self.trim_tau

    def set_trim(self, trim, t):
        """Range trim from time t: the bias settles from where it stands, first order."""
        if trim == self.trim:
            return
        self.r_from = self.trim_factor(t) * self.trim_ratio[self.trim_ref]
        self.r_to = self.trim_ratio[trim]
        self.t_trim = t
        self.trim = trim

    def rel_factor(self):
        # released: the gate leakage's offset across the filter resistor settles with the filter
        if not self.rel:
            return 1.0
        return 1.0 + self.rel_step * (1.0 - math.exp(-(self.t - self.t_rel) / self.rel_tau))

    def set_rel(self, rel, t):
        """Bias filter released (1) or bypassed (0) from time t; a bypass drives the gate at once."""
        rel = bool(rel)
        if rel and not self.rel:
            self.t_rel = t
        self.rel = rel

    def set_code(self, band, fine):
        self.f_code = self.freq_code(band, fine)
        self.f = self.f_code * self.trim_factor(self.t)

    def advance(self, t_to, ratio):
        """Run the DCO to t_to; the divider loads `ratio` at each output edge. Returns new edge times."""
        new = []
        if self.running and self.start_pending:
            # The MMD starts on the first DCO edge after the reference edge and gives its first edge the
            # release latency later, then one every ratio; the prescaler's phase picks one of two latencies.
            ph = self.rng.randrange(2) if self.rel_draw else 0
            self.d_fixed = self.rel_fixed[ph]
            self.next_edge = math.floor(self.theta) + 1 + self.rel_periods[ph]
            self.start_pending = False
        while self.t < t_to:
            if self.trim_settling():
                t_b = min(t_to, self.t + TRIM_PIECE_S)
                self.f = self.f_code * self.trim_factor(0.5 * (self.t + t_b))
            else:
                t_b = t_to
            new += self.run_to(t_b, ratio)
        self.div_edges.extend(new)
        if len(self.div_edges) > 8:
            self.div_edges = self.div_edges[-8:]
        return new

    def run_to(self, t_to, ratio):
        """The DCO at self.f to t_to; output edge times."""
        new = []
        theta_end = self.theta + self.f * (t_to - self.t)
        if self.gate:
            self.theta_g += theta_end - self.theta
        while self.running and self.next_edge is not None and self.next_edge <= theta_end:
            new.append(self.t + (self.next_edge - self.theta) / self.f + self.d_fixed)
            self.next_edge += ratio
        self.theta, self.t = theta_end, t_to
        return new

    # ---- divider and counter at the reference edge ------------------------------------------------
    def ref_edge(self, mmd_rst, cnt_en):
        if mmd_rst:
            self.running = False
            self.next_edge = None
        elif not self.running:
            self.running = True
            self.start_pending = True
        self.gate = bool(cnt_en)

    def q(self):
        return int(self.theta_g // PRESCALE) % 1024

    # ---- converter -------------------------------------------------------------------------------
    def convert(self, t_ref, cal):
        """The word for the reference edge at t_ref, read after t_ref + 1.5 ns."""
        if self.tdc_stuck:
            return self.raw
        if cal:
            self.cal_odd = not self.cal_odd
            if self.cal_odd:
                self.cal_extra += self.cal_drift
                self.th1 += (self.t_ref + self.cal_extra) / self.step
            return self.encode(0)
        cand = [te for te in self.div_edges if t_ref - self.t_ref / 2 < te <= t_ref + T_SAT_S]
        if cand and not self.force_sat:
            tint = cand[0] - t_ref
        else:
            tint = T_SAT_S
        tint += self.rng.gauss(0.0, self.noise)
        self.last_interval = tint
        tint += self.bump_s
        self.bump_s = 0.0
        sgn = 1 if tint < 0 else 0
        t = min(abs(tint), T_SAT_S)
        self.th1 += t / self.step
        res = (self.th1 - math.floor(self.th1)) * self.step
        self.th2 += (res + 30e-12) / self.step
        return self.encode(sgn)

    def encode(self, sgn):
        p1 = math.floor(self.th1)
        p2 = math.floor(self.th2)
        self.raw = ((stage_outputs(p2 % 10) << 16) | ((((p2 + 9) // 10) % 16) << 12)
                    | (stage_outputs(p1 % 10) << 7) | ((((p1 + 9) // 10) % 64) << 1) | sgn)
        return self.raw


def params_from_csv(path, tdc_step_s, tdc_noise_s, f_ref_hz=250e6):
    """Tuning table from the dco bench's dco_tuning.csv (band, code, GHz)."""
    rows = {}
    with open(path) as f:
        head = f.readline().strip().split(",")
        if head != ["band", "code", "ghz"]:
            raise ValueError(f"{path}: unexpected header {head}")
        for line in f:
            b, c, g = line.strip().split(",")
            rows.setdefault(int(b), {})[int(c)] = float(g) * 1e9
    codes = sorted(rows[0])
    return {"f_ref_hz": f_ref_hz,
            "tuning": {"codes": codes, "f_hz": [[rows[b][c] for c in codes] for b in range(32)]},
            "tdc_step_s": tdc_step_s, "tdc_noise_s": tdc_noise_s}


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        sys.exit("usage: python3 model/plant.py DCO_TUNING_CSV OUT_JSON")
    prm = params_from_csv(sys.argv[1], tdc_step_s=9.3e-12, tdc_noise_s=1.0e-12)
    prm["generated"] = ("by model/plant.py from the dco bench's dco_tuning.csv (signoff sim dco, tt, "
                        "wire = 1); converter step 9.3 ps, the tdc bench's fitted step at tt; noise 1 ps "
                        "rms, an assumed figure until the model bench measures it")
    with open(sys.argv[2], "w") as f:
        json.dump(prm, f, indent=1)
