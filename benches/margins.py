#-------------------------------------------------------------------------------
# margins.py  Margin movement from wire = 1 to 2
#-------------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRES = (1, 2)
HEADER = ["row", "where", "value", "unit", "netlist"]
MINUS = "\u2212"


class InputError(Exception):
    pass


#---- limits ---------------------------------------------------------------------

def read_toml(path, root, seen, depth=0):
    real = os.path.realpath(path)
    if real in seen:
        raise InputError(f"{path}: include loop")
    seen.add(real)
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such configuration file")
    with open(path, "rb") as f:
        try:
            doc = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            raise InputError(f"{path}: {e}") from e
    corners, specs = [], []
    includes = doc.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        c, s = read_toml(os.path.join(root, inc), root, seen, depth + 1)
        corners += c
        specs += s
    corners += doc.get("corner", [])
    specs += [dict(s, _included=depth > 0) for s in doc.get("spec", [])]
    return corners, specs


def load_limits(config):
    """Corners and rows of a configuration, includes first (signoff's row order)."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    corners, specs = read_toml(config, root, set())
    names = [c["name"] for c in corners]
    if not names:
        raise InputError(f"{config}: no [[corner]]")
    rows = []
    for s in specs:
        name = s.get("name")
        if not name or "figure" not in s:
            raise InputError(f"{config}: a [[spec]] without name or figure")
        if "min" not in s and "max" not in s:
            raise InputError(f"{config}: row {name} has neither min nor max")
        at = s.get("at", {})
        if set(at) - {"wire"}:
            raise InputError(f"{config}: row {name}: only 'wire' is read in at = {{...}}, not {sorted(at)}")
        wires = at.get("wire")
        if isinstance(wires, (int, float)):
            wires = [wires]
        if wires is not None and sorted(wires) != list(WIRES):
            raise InputError(f"{config}: row {name}: wire loads {wires}, the report compares 1 and 2")
        corners_row = s.get("corners", names)
        for c in corners_row:
            if c not in names:
                raise InputError(f"{config}: row {name}: unknown corner {c}")
        rows.append({
            "name": name, "figure": s["figure"], "bench": s["figure"].split(".")[0],
            "min": s.get("min"), "max": s.get("max"), "unit": s.get("unit", ""),
            "stretch": bool(s.get("stretch", False)), "about": s.get("about", ""),
            "corners": list(corners_row), "wired": wires is not None, "included": s["_included"],
        })
    seen = set()
    for r in rows:
        if r["name"] in seen:
            raise InputError(f"{config}: row {r['name']} defined twice")
        seen.add(r["name"])
    return names, rows, corners


def points(row):
    if row["wired"]:
        return [f"{c} wire={w}" for c in row["corners"] for w in WIRES]
    return list(row["corners"])


#---- values ---------------------------------------------------------------------

def load_values(path, rows):
    """row -> where -> [(value, netlist)], every line checked against the limits."""
    by_name = {r["name"]: r for r in rows}
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such table of values")
    values = {}
    with open(path, newline="") as f:
        reader = csv.reader(f)
        head = next(reader, None)
        if head != HEADER:
            raise InputError(f"{path}: header {head}, expected {HEADER}")
        for n, line in enumerate(reader, start=2):
            if len(line) != len(HEADER):
                raise InputError(f"{path}:{n}: {len(line)} fields, expected {len(HEADER)}: {line}")
            name, where, text, unit, netlist = line
            row = by_name.get(name)
            if row is None:
                raise InputError(f"{path}:{n}: row {name!r} is not in the limits")
            if where not in points(row):
                raise InputError(f"{path}:{n}: row {name} at {where!r}, expected one of {points(row)}")
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path}:{n}: row {name} at {where}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}:{n}: row {name} at {where}: value {text!r} is not finite")
            if unit != row["unit"]:
                raise InputError(f"{path}:{n}: row {name}: unit {unit!r}, the limits say {row['unit']!r}")
            values.setdefault(name, {}).setdefault(where, []).append((value, netlist))
    return values


#---- report ---------------------------------------------------------------------

NO_VALUE = ("gave no value", "there is no [[bench]]")


def load_report(path):
    """Verdict, and the rows that the run measured nowhere, with signoff's words."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such report")
    with open(path) as f:
        try:
            report = json.load(f)
        except json.JSONDecodeError as e:
            raise InputError(f"{path}: {e}") from e
    try:
        spec = report["checks"]["spec"]
        items = {it["name"]: it for it in spec["items"]}
        notes = spec.get("notes", [])
        verdict = report["verdict"]
    except (KeyError, TypeError) as e:
        raise InputError(f"{path}: no spec check, items or verdict ({e})") from None
    unmeasured = {}
    for name, it in items.items():
        if it["status"] != "pass" and any(k in it["text"] for k in NO_VALUE):
            unmeasured[name] = it["text"]
    for note in notes:
        if note.startswith("stretch row ") and ", not measured: " in note:
            name, text = note[len("stretch row "):].split(", not measured: ", 1)
            unmeasured[name] = text
    return {"verdict": verdict, "items": items, "unmeasured": unmeasured}


#---- margins --------------------------------------------------------------------

def margin_of(row, value):
    """(margin in the row's unit, the bound it is taken to): the nearer bound for a min/max row."""
    found = []
    if row["min"] is not None:
        found.append((value - row["min"], row["min"]))
    if row["max"] is not None:
        found.append((row["max"] - value, row["max"]))
    return min(found, key=lambda m: m[0])


def worst(row, entries):
    """Worst value of a point, its margin, bound and netlist."""
    best = None
    for value, netlist in entries:
        m, bound = margin_of(row, value)
        if best is None or m < best["margin"]:
            best = {"value": value, "margin": m, "bound": bound, "netlist": netlist}
    best["share"] = best["margin"] / abs(best["bound"]) if best["bound"] != 0 else None
    best["count"] = len(entries)
    return best


def falls_by_half(m1, m2):
    drop = m1 - m2
    return drop > 0 and drop > 0.5 * abs(m1)


def analyse(config, values_path, report_path=None):
    """Every row's worst figure at every point; stops on any missing or unparsed input."""
    corners, rows, corner_defs = load_limits(config)
    values = load_values(values_path, rows)
    report = load_report(report_path) if report_path else None
    result = []
    for row in rows:
        got = values.get(row["name"])
        entry = dict(row)
        if got is None:
            if report is None:
                raise InputError(f"{values_path}: row {row['name']} has no value (and no report says why)")
            if row["name"] not in report["unmeasured"]:
                item = report["items"].get(row["name"])
                said = f"the report says {item['status']}: {item['text']}" if item else "the report does not name it"
                raise InputError(f"{values_path}: row {row['name']} has no value; {said}")
            entry["unmeasured"] = report["unmeasured"][row["name"]]
            result.append(entry)
            continue
        for p in points(row):
            if p not in got:
                raise InputError(f"{values_path}: row {row['name']} has no value at {p}")
        entry["points"] = {p: worst(row, got[p]) for p in points(row)}
        if row["wired"]:
            entry["lines"] = []
            for c in row["corners"]:
                w1, w2 = entry["points"][f"{c} wire=1"], entry["points"][f"{c} wire=2"]
                move = w2["margin"] - w1["margin"]
                entry["lines"].append({
                    "corner": c, "w1": w1, "w2": w2, "move": move,
                    "move_share": move / abs(w1["margin"]) if w1["margin"] != 0 else None,
                    "falls": falls_by_half(w1["margin"], w2["margin"]),
                })
        result.append(entry)
    return {"corners": corners, "corner_defs": corner_defs, "rows": result,
            "verdict": report["verdict"] if report else None}


#---- text -----------------------------------------------------------------------

def num(x):
    if x is None:
        return "—"
    text = f"{x:.4g}"
    if "e" in text:
        text = f"{x:.3e}"
    if text in ("-0", "-0.0"):
        text = "0"
    return text.replace("-", MINUS)


def signed(x):
    return ("+" if x > 0 else "") + num(x)


def pct(x):
    return "—" if x is None else f"{100 * x:.1f} %".replace("-", MINUS)


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{num(row['min'])} to {num(row['max'])}{unit}"
    if row["max"] is not None:
        return f"≤ {num(row['max'])}{unit}"
    return f"≥ {num(row['min'])}{unit}"


def several(p):
    # The count is not given: the sign-off's table keeps one line for equal values at a point.
    return " (worst of several)" if p["count"] > 1 else ""


def ordered_lines(rows):
    """(row, line) pairs: margins that fall by more than half first, by share fallen, then row order."""
    pairs = [(r, ln) for r in rows if "lines" in r for ln in r["lines"]]

    def fallen(pair):
        ln = pair[1]
        return math.inf if ln["w1"]["margin"] == 0 else (ln["w1"]["margin"] - ln["w2"]["margin"]) / abs(ln["w1"]["margin"])
    first = sorted([p for p in pairs if p[1]["falls"]], key=fallen, reverse=True)
    return first + [p for p in pairs if not p[1]["falls"]]


def margin_table(rows):
    out = ["| Row | Corner | Limit | Worst, wire = 1 | Margin, wire = 1 | Worst, wire = 2 | Margin, wire = 2 | Movement |",
           "|---|---|---|---|---|---|---|---|"]
    for r, ln in ordered_lines(rows):
        w1, w2 = ln["w1"], ln["w2"]
        flag = " **falls by more than half**" if ln["falls"] else ""
        move = signed(ln["move"]) + (f" ({pct(ln['move_share'])})" if ln["move_share"] is not None else "")
        out.append(f"| {r['name']} | {ln['corner']} | {limit_text(r)} | {num(w1['value'])}{several(w1)} | "
                   f"{num(w1['margin'])} ({pct(w1['share'])}) | {num(w2['value'])}{several(w2)} | "
                   f"{num(w2['margin'])} ({pct(w2['share'])}) | {move}{flag} |")
    return out


def plain_table(rows):
    out = ["| Row | Corner | Limit | Worst | Margin |", "|---|---|---|---|---|"]
    for r in rows:
        if "points" in r and not r["wired"]:
            for p, w in r["points"].items():
                out.append(f"| {r['name']} | {p} | {limit_text(r)} | {num(w['value'])}{several(w)} | "
                           f"{num(w['margin'])} ({pct(w['share'])}) |")
    return out


def unmeasured_table(rows):
    out = ["| Row | Limit | What the run recorded |", "|---|---|---|"]
    for r in rows:
        if "unmeasured" in r:
            out.append(f"| {r['name']} | {limit_text(r)} | {r['unmeasured'].replace('|', '/')} |")
    return out


def run_words(commit, date, verdict):
    v = f", verdict SIGNOFF {verdict}" if verdict else ""
    return f"the whole sign-off run of commit {commit} of {date}{v}"


def render(result, commit, date, values_label, superseded=False):
    binding = [r for r in result["rows"] if not r["stretch"]]
    stretch = [r for r in result["rows"] if r["stretch"]]
    falls = sum(1 for r, ln in ordered_lines(binding) if ln["falls"])
    lines = [
        "# Conrill margins at doubled wire loads",
        "",
        f"Generated by `benches/margins.py` from {run_words(commit, date, result['verdict'])} "
        f"(`{values_label}`); do not edit by hand." + (
            " The design has changed since that run, so its figures are superseded until the next whole run "
            "regenerates this page." if superseded else ""),
        "",
        "Each row is judged at wire = 1 (every local net 0.15 fF, every net between blocks 1 fF) and at "
        "wire = 2 (0.30 fF and 2 fF). The margin is the distance from the worst figure to the limit, in the "
        "row's unit and as a share of the limit (the nearer bound for a row with both), positive when met. "
        "Where a point has several values (channels, band pairs, codes, draws), its worst is shown. The "
        "movement is the margin at wire = 2 less the margin at wire = 1, and as a share of the margin at "
        "wire = 1. A share of a zero limit is not given.",
        "",
        "## 1 Rows at both wire loads",
        "",
        "The table below gives every binding row at each corner. " + (
            f"The {falls} lines whose margin falls by more than half come first." if falls else
            "No margin falls by more than half."),
        "",
        *margin_table(binding),
        "",
        "## 2 Rows with no corner split",
        "",
        "The rows below run once, at tt with no wire load, because their benches simulate no kit device.",
        "",
        *plain_table(binding),
        "",
        "## 3 Rows not measured in this run",
        "",
        "The rows below have no value in this run; the text is the sign-off's.",
        "",
        *unmeasured_table(binding),
        "",
        "## 4 Stretch rows",
        "",
        "Stretch rows gate nothing; the table below gives them in the same form.",
        "",
        *margin_table(stretch),
        "",
    ]
    if any("unmeasured" in r for r in stretch):
        lines += ["The stretch rows below have no value in this run.", "", *unmeasured_table(stretch), ""]
    return "\n".join(lines)


#---- run identity ---------------------------------------------------------------

def identify(run_dir, commit, date):
    """Commit and date of a run: the arguments, else the git tree that holds the run and the report's time."""
    tree = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(run_dir))))
    if commit is None:
        try:
            commit = subprocess.run(["git", "-C", tree, "rev-parse", "--short", "HEAD"], check=True,
                                    capture_output=True, text=True).stdout.strip()
            dirty = subprocess.run(["git", "-C", tree, "status", "--porcelain", "--untracked-files=no"],
                                   check=True, capture_output=True, text=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            raise InputError(f"{tree}: no git commit to name the run by; give --commit") from None
        if dirty:
            commit += " (with uncommitted changes)"
    if date is None:
        report = os.path.join(run_dir, "report.json")
        if not os.path.isfile(report):
            raise InputError(f"{report}: no report to date the run by; give --date")
        stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc)
        date = stamp.strftime("%Y-%m-%d %H:%M UTC")
    return commit, date


def write_atomic(path, text):
    tmp = f"{path}.tmp{os.getpid()}"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Margins at wire = 1 and 2 from one whole sign-off run.")
    ap.add_argument("--run", default="build/signoff/conrill", help="the run's folder (spec/values.csv, report.json)")
    ap.add_argument("--config", default="signoff/conrill.toml")
    ap.add_argument("--commit")
    ap.add_argument("--date")
    ap.add_argument("--superseded", action="store_true", help="say that the design has changed since the run")
    ap.add_argument("--no-report", action="store_true", help="read values.csv alone: every row must have values")
    ap.add_argument("--out", default="doc/margins.md")
    args = ap.parse_args(argv)
    values = os.path.join(args.run, "spec", "values.csv")
    tree = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(args.run))))
    label = os.path.relpath(os.path.abspath(values), tree)
    report = None if args.no_report else os.path.join(args.run, "report.json")
    try:
        commit, date = identify(args.run, args.commit, args.date)
        result = analyse(args.config, values, report)
        text = render(result, commit, date, label, args.superseded)
    except InputError as e:
        print(f"margins: {e}", file=sys.stderr)
        return 2
    write_atomic(args.out, text)
    print(f"margins: wrote {args.out} from {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
