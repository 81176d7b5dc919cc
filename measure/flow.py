"""Figures of the logic's stock OpenROAD flow and its sign-off checks (flow/run.tcl), read from
the reports of one run.

    python3 -m measure.flow FLOW_DIR [--corners slow,fast] [--no-lvs]

FLOW_DIR is the flow's WORK_HOME (build/flow); the stock flow's reports and logs lie under
reports|logs/ihp-sg13g2/jetrelock_ctrl/base/, the checks' folders (equiv/, drc/, lvs/) and the
gate-level cases' log (gates.log) beside them. Printed, one `name = value` a line:

  setup_slack_ns, hold_slack_ns   the worst over the sign-off corners, the slow Liberty corner
                                  with the kit's maximal interconnect and the fast one with its
                                  minimal (6_corners_rc.rpt), and over the nominal extraction
                                  at both (6_corners_nom.rpt, whose worst must agree with the
                                  stock final metrics, 6_report.json, within 1 ps); each
                                  corner's setup_slack_CORNER_RC_ns, hold_slack_CORNER_RC_ns
  dac_arrival_CORNER_ns           latest arrival at the DAC lines after the clock edge at clk
                                  (the sign-off corners)
  gray_slack_ns, gray_paths       the Gray crossing's worst slack against its max delay of one
                                  feedback period, and its paths (20 wanted), with cross_other
                                  (other paths from fbclk's domain into clk's)
  max_slew_violations, max_capacitance_violations, max_fanout_violations,
  min_pulse_width_violations, unconstrained_endpoints   the sign-off session's checks (the
                                  rc report); each one's section must be in the report
  drc_violations                  the detailed router's final report (5_route_drc.rpt) plus the
                                  kit's KLayout deck on the GDS, less its antenna rules: the
                                  merged reports of its two runs, drc/ (main rules, density,
                                  antenna) and drc_max/ (the extra rules, sg13g2_maximal; its
                                  run repeats the forbidden-layer and pin tables of drc/: a rule
                                  in both reports must have the same items there and counts
                                  once); each deck's own log must be in its folder
  route_drc_violations, klayout_drc_violations   the two parts
  klayout_rules                   rules (categories) of the kit's deck over both reports
  klayout_drc_rule_RULE           the counted items of each rule that has any (RULE with every
                                  character but letters and digits as `_`: M1.j is M1_j)
  density_items_dropped           items of the kit's minimum-density rules (by rule name) whose
                                  measured density (the item's own figures) is below the
                                  rule's minimum: the chip's fill covers them. Any other
                                  density item (a maximum passed, a measure that can't be read)
                                  is counted in klayout_drc_violations; for each rule dropped,
                                  density_RULE_percent and density_RULE_min_percent, the
                                  measured density and the rule's minimum (the item's figures)
  antenna_violations              nets over the antenna rules after routing (the last ANT-0002
                                  of 5_2_route.log; its report drt_antennas.log must exist)
                                  plus the kit's antenna deck's items (route_ and
                                  klayout_antenna_violations); antenna_pin_violations (ANT-0001)
  equiv_fail                      pairs (RTL-synthesis, synthesis-routed) not proved equal
                                  (equiv/equiv.rpt); 0: both proved
  equiv_PAIR_matched, equiv_PAIR_unproven   each pair's signals paired by name and those left
                                  unproven by the induction (PAIR rtl_synth, synth_routed)
  gate_cases, gate_failures       benches/logic_gates.tcl on this run's routed netlist
                                  (gates.log)
  lvs_mismatch                    the kit's LVS deck on the GDS against the routed netlist's
                                  CDL (lvs/run.log): 0 where the netlists match; not read or
                                  printed with --no-lvs
  area_um2, cells                 cell area and count of the routed logic, fillers excluded
                                  (report_cell_usage's Total less its Fill cell row; the
                                  final metrics' stdcell figures must agree)
  power_CORNER_mw                 the final report's report_power total at each corner
                                  (the tool's default switching activity)

Any missing report, unread line or disagreement raises FlowError: the command exits 1 and
prints no figure (a zero is never printed for something not found).
"""
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

SUB = Path("ihp-sg13g2") / "jetrelock_ctrl" / "base"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def _read(path):
    p = Path(path)
    if not p.is_file():
        raise FlowError(f"missing report {p}")
    try:
        return p.read_text()
    except UnicodeDecodeError as e:
        raise FlowError(f"{p}: not text ({e})")


KINDS = ("setup", "hold", "dac_arrival", "gray_setup")
COUNTS = ("gray_paths", "cross_other", "max_slew_violations", "max_capacitance_violations",
          "max_fanout_violations", "min_pulse_width_violations", "unconstrained_endpoints",
          "unannotated_drivers")
SECTIONS = ("max_slew", "max_capacitance", "max_fanout", "min_pulse_width", "unconstrained",
            "parasitic_annotation")


def corner_report(text, corners, rc):
    """flow/corner_report.tcl's report: lines `corner NAME RC KIND VALUE` (ns), one of each of
    KINDS a corner, RC the label asked for; each of COUNTS once (`NAME N`); each of SECTIONS
    between its `section NAME` and `end NAME` lines (other sections are allowed).
    Returns ({corner: {kind: value}}, {count: n})."""
    out, counts, open_sec, seen = {}, {}, None, set()
    for line in text.splitlines():
        if open_sec is not None:
            if line == f"end {open_sec}":
                seen.add(open_sec)
                open_sec = None
            continue
        if line.startswith("section "):
            open_sec = line[len("section "):].strip()
            if open_sec in seen:
                raise FlowError(f"section {open_sec} twice")
            continue
        if line.startswith("corner "):
            m = re.fullmatch(rf"corner (\S+) (\S+) ({'|'.join(KINDS)}) ({NUM})\s*", line)
            if not m:
                raise FlowError(f"unreadable corner line: {line!r}")
            c, lab, kind, v = m.group(1), m.group(2), m.group(3), float(m.group(4))
            if lab != rc:
                raise FlowError(f"corner line of {lab}, {rc} wanted: {line!r}")
            if kind in out.setdefault(c, {}):
                raise FlowError(f"two {kind} lines for corner {c}")
            out[c][kind] = v
            continue
        m = re.fullmatch(r"(\w+) (\d+)\s*", line)
        if m and m.group(1) in COUNTS:
            if m.group(1) in counts:
                raise FlowError(f"two {m.group(1)} lines")
            counts[m.group(1)] = int(m.group(2))
        elif line.strip():
            raise FlowError(f"unreadable line in the corner report: {line!r}")
    if open_sec is not None:
        raise FlowError(f"section {open_sec} has no end")
    for c in corners:
        for kind in KINDS:
            if kind not in out.get(c, {}):
                raise FlowError(f"no {kind} figure for corner {c} ({rc})")
    extra = set(out) - set(corners)
    if extra:
        raise FlowError(f"corners not asked for: {sorted(extra)}")
    for k in COUNTS:
        if k not in counts:
            raise FlowError(f"no {k} line in the corner report ({rc})")
    for sec in SECTIONS:
        if sec not in seen:
            raise FlowError(f"no {sec} section in the corner report ({rc})")
    return out, counts


def worst(per_corner, kind):
    """Smallest value of kind over the corners, and the corner that has it."""
    c = min(per_corner, key=lambda k: per_corner[k][kind])
    return per_corner[c][kind], c


def metrics(text):
    try:
        d = json.loads(text)
    except json.JSONDecodeError as e:
        raise FlowError(f"final metrics are not JSON: {e}")
    if not isinstance(d, dict):
        raise FlowError("final metrics are not a JSON object")
    return d


def metric(d, key):
    v = d.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise FlowError(f"no number {key} in the final metrics")
    return float(v)


def route_drc_count(text):
    """The detailed router's DRC report: one `violation type:` line per violation (an empty
    report is a clean route)."""
    n = len(re.findall(r"^\s*violation type:", text, re.M))
    if n == 0 and text.strip():
        raise FlowError("route DRC report holds text but no `violation type:` entry")
    return n


def route_log_violations(text):
    """The last `Number of violations = N` of the detailed router's log."""
    v = re.findall(r"Number of violations = (\d+)", text)
    if not v:
        raise FlowError("no `Number of violations` line in the detailed-route log")
    return int(v[-1])


# The kit's minimum-density rules (its density deck, by name): the global densities of Activ,
# GatPoly, Metal1 to Metal5 and the top metals, Activ's local one and the metals' 800 um window
# coverage. They hold for the whole chip with its fill; an item of one of them is dropped only
# where its measured density is below the rule's minimum (the item's `ratio_percent` and
# `limit_percent ... (min)` values).
MIN_DENSITY_RULES = frozenset(
    ["AFil.g", "AFil.g2", "GFil.g", "TM1.c", "TM2.c"]
    + [f"M{i}.j" for i in range(1, 6)] + [f"M{i}Fil.h" for i in range(1, 6)])
_RATIO = re.compile(rf"ratio_percent\s*:\s*({NUM})")
_LIMIT = re.compile(rf"limit_percent\s*:\s*({NUM})\s*\((min|max)\)")


def density_measure(values):
    """(measured density, minimum) in percent where an item's values give one measured density
    below one minimum limit; None otherwise."""
    text = "\n".join(values)
    r, lim = _RATIO.findall(text), _LIMIT.findall(text)
    if len(r) != 1 or len(lim) != 1:
        return None
    if lim[0][1] == "min" and float(r[0]) < float(lim[0][0]):
        return float(r[0]), float(lim[0][0])
    return None


def density_below_min(values):
    """True where an item's values give one measured density below one minimum limit."""
    return density_measure(values) is not None


def _lyrdb(text):
    """A KLayout report database (.lyrdb): (rule names under <categories>, [(rule, [values])]
    for each <item> under <items>); every item's rule must be listed."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowError(f"KLayout DRC report is not XML: {e}")
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report's root is {root.tag}, not report-database")
    items, cats = root.find("items"), root.find("categories")
    if items is None or cats is None:
        raise FlowError("KLayout DRC report has no <items> or no <categories>")
    names = {(c.findtext("name") or "").strip() for c in cats.iter("category")}
    out = []
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if cat not in names:
            raise FlowError(f"KLayout DRC item of an unlisted rule {cat!r}")
        out.append((cat, [v.text or "" for v in it.iter("value")]))
    return names, out


def klayout_drc_count(*texts):
    """The kit's deck over one or more of its reports (.lyrdb): {"drc": items counted,
    "antenna": items of the antenna rules (Ant.*), "density_dropped": minimum-density items
    below their minimum, "rules": {rule: items counted}, "categories": rules listed, "dropped":
    {rule: [(measured density, minimum) of each item dropped]}}. A rule
    listed in more than one report (a table that two runs both ran) must have the same items
    in each, and counts once."""
    seen = {}
    names = set()
    for text in texts:
        cats, items = _lyrdb(text)
        mine = {}
        for cat, vals in items:
            mine.setdefault(cat, []).append(vals)
        for cat in cats:
            got = sorted(map(tuple, mine.get(cat, [])))
            if cat in seen and seen[cat] != got:
                raise FlowError(f"KLayout rule {cat} has other items in another report")
            seen[cat] = got
        names |= cats
    out = {"drc": 0, "antenna": 0, "density_dropped": 0, "rules": {}, "categories": len(names),
           "dropped": {}}
    for cat in sorted(seen):
        for vals in seen[cat]:
            dm = density_measure(list(vals)) if cat in MIN_DENSITY_RULES else None
            if dm is not None:
                out["density_dropped"] += 1
                out["dropped"].setdefault(cat, []).append(dm)
                continue
            out["antenna" if cat.startswith("Ant.") else "drc"] += 1
            out["rules"][cat] = out["rules"].get(cat, 0) + 1
    return out


def antenna(text):
    """(nets, pins) over the antenna rules: the last ANT-0002 and ANT-0001 lines."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("no antenna check (ANT-0001/ANT-0002) in the detailed-route log")
    return int(nets[-1]), int(pins[-1])


def equiv_report(text):
    """flow/equiv.tcl's equiv.rpt: `pair A B proved|failed matched N proven P unproven U seq K`
    for rtl-synth and synth-routed, and one `equiv_fail F`, F the pairs not proved. A pair is
    proved only with N > 0 signals paired, all of them proven (U = 0, P = N). Returns
    (F, {"A_B": (N, U)})."""
    pairs = {}
    for a, b, v, n, p, u in re.findall(r"^pair (\S+) (\S+) (proved|failed) matched (\d+) "
                                       r"proven (\d+) unproven (\d+) seq \d+\s*$", text, re.M):
        if (a, b) in pairs:
            raise FlowError(f"equivalence pair {a}-{b} twice")
        n, p, u = int(n), int(p), int(u)
        if p + u != n:
            raise FlowError(f"equivalence pair {a}-{b}: {p} proven and {u} unproven of {n}")
        if (v == "proved") != (n > 0 and u == 0):
            raise FlowError(f"equivalence pair {a}-{b} {v} with {u} of {n} unproven")
        pairs[(a, b)] = (v, n, u)
    if len(re.findall(r"^pair ", text, re.M)) != len(pairs):
        raise FlowError("an unreadable `pair` line in the equivalence report")
    want = {("rtl", "synth"), ("synth", "routed")}
    if set(pairs) != want:
        raise FlowError(f"equivalence pairs {sorted(pairs)}, {sorted(want)} wanted")
    f = re.findall(r"^equiv_fail (\d+)\s*$", text, re.M)
    if len(f) != 1:
        raise FlowError("no single equiv_fail line in the equivalence report")
    failed = sum(v == "failed" for v, _, _ in pairs.values())
    if int(f[0]) != failed:
        raise FlowError(f"equiv_fail {f[0]} against {failed} pairs not proved")
    return failed, {f"{a}_{b}": (n, u) for (a, b), (_, n, u) in sorted(pairs.items())}


def gates_log(text, netlist):
    """benches/logic_gates.tcl's output: (cases, failures); its netlist must be this run's."""
    nl = re.findall(r"^netlist = (.+)$", text, re.M)
    if len(nl) != 1 or Path(nl[0].strip()).resolve() != Path(netlist).resolve():
        raise FlowError(f"the gate-level cases did not run on {netlist}")
    c = re.findall(r"^cases = (\d+)\s*$", text, re.M)
    f = re.findall(r"^failures = (\d+)\s*$", text, re.M)
    if len(c) != 1 or len(f) != 1:
        raise FlowError("the gate-level log has no single `cases` and `failures` count")
    if int(c[0]) == 0:
        raise FlowError("the gate-level log ran no case")
    return int(c[0]), int(f[0])


def lvs_verdict(text):
    """The kit's run_lvs.py log: 0 where the netlists match, 1 where they don't; neither (or
    both) raises FlowError."""
    match = "Congratulations! Netlists match." in text or "PASS (netlists match)" in text
    mis = "Netlists don't match" in text or "FAIL (netlists do not match)" in text
    if match == mis:
        raise FlowError("the LVS log gives no verdict")
    return 0 if match else 1


def cell_usage(text):
    """report_cell_usage of the final report: (cells, area) without the fill cells.
    Takes the last `Cell type report` table: `Total` less the `Fill cell` row (count, area)."""
    i = text.rfind("Cell type report:")
    if i < 0:
        raise FlowError("no `Cell type report` in the final report log")
    block = text[i:]
    total = re.search(rf"^\s*Total\s+(\d+)\s+({NUM})\s*$", block, re.M)
    if not total:
        raise FlowError("no Total row in the cell type report")
    fill = re.search(rf"^\s*Fill cell\s+(\d+)\s+({NUM})\s*$", block, re.M)
    nfill, afill = (int(fill.group(1)), float(fill.group(2))) if fill else (0, 0.0)
    n = int(total.group(1)) - nfill
    if n <= 0:
        raise FlowError("no logic cells in the cell type report")
    return n, float(total.group(2)) - afill


def power(text, corners):
    """report_power at each corner (`Corner: NAME`, then the table's `Total` row, watts):
    {corner: mW}."""
    out = {}
    parts = re.split(r"^Corner: (\S+)\s*$", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        m = re.search(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+", body, re.M)
        if m:
            out[name] = float(m.group(4)) * 1e3
    for c in corners:
        if c not in out:
            raise FlowError(f"no report_power total at corner {c}")
    return {c: out[c] for c in corners}


# the interconnect corner that sign-off pairs with each Liberty corner
RC = {"slow": "maxrc", "fast": "minrc"}


def rule_name(rule):
    """A rule's name as part of a figure's: every character but letters and digits as `_`."""
    return re.sub(r"[^A-Za-z0-9]", "_", rule)


def one_lyrdb(folder, decks=()):
    """The kit's DRC run folder holds one merged report (*_full.lyrdb), or one report only;
    where decks are named, each must have left its own log (*_DECK.log: run_drc.py merges each
    deck's report into the merged one and removes it) there, and the merged report must be
    there too."""
    d = Path(folder)
    for deck in decks:
        if not sorted(d.glob(f"*_{deck}.log")):
            raise FlowError(f"{d}: no log of the kit's {deck} deck")
    full = sorted(d.glob("*_full.lyrdb"))
    if len(full) == 1:
        return full[0]
    alls = sorted(d.glob("*.lyrdb"))
    if not full and len(alls) == 1 and not decks:
        return alls[0]
    raise FlowError(f"{d}: {len(full)} merged and {len(alls)} KLayout reports (one wanted)")


def figures(flow_dir, corners=("slow", "fast"), lvs=True):
    top = Path(flow_dir)
    rep = top / "reports" / SUB
    log = top / "logs" / SUB
    nom, _ = corner_report(_read(rep / "6_corners_nom.rpt"), corners, "nom")
    per, cnt = corner_report(_read(rep / "6_corners_rc.rpt"), corners, "rc")
    m = metrics(_read(log / "6_report.json"))
    for kind in ("setup", "hold"):
        v, _ = worst(nom, kind)
        ref = metric(m, f"finish__timing__{kind}__ws")
        if abs(ref - v) > 1e-3:
            raise FlowError(f"worst {kind} slack {v} ns (nominal extraction) against the final "
                            f"metrics' {ref} ns")
    setup = min(worst(per, "setup")[0], worst(nom, "setup")[0])
    hold = min(worst(per, "hold")[0], worst(nom, "hold")[0])
    if cnt["gray_paths"] != 20:
        raise FlowError(f"{cnt['gray_paths']} Gray crossing paths, 20 wanted")
    route_log = _read(log / "5_2_route.log")
    rdrc = route_drc_count(_read(rep / "5_route_drc.rpt"))
    if rdrc != route_log_violations(route_log):
        raise FlowError("the route DRC report and the router's log disagree")
    k = klayout_drc_count(_read(one_lyrdb(top / "drc", ("antenna", "density"))),
                          _read(one_lyrdb(top / "drc_max", ("sg13g2_maximal",))))
    _read(rep / "drt_antennas.log")
    ant_nets, ant_pins = antenna(route_log)
    eq, eq_pairs = equiv_report(_read(top / "equiv" / "equiv.rpt"))
    gcases, gfail = gates_log(_read(top / "gates.log"), top / "results" / SUB / "6_final.v")
    cells, area = cell_usage(_read(log / "6_report.log"))
    if int(metric(m, "finish__design__instance__count__stdcell")) != cells:
        raise FlowError("the cell type report and the final metrics disagree on the cell count")
    if abs(metric(m, "finish__design__instance__area__stdcell") - area) > 1.0:
        raise FlowError("the cell type report and the final metrics disagree on the area")
    pw = power(_read(rep / "6_finish.rpt"), corners)
    out = [("setup_slack_ns", f"{setup:.3f}"), ("hold_slack_ns", f"{hold:.3f}")]
    for c in corners:
        rc = RC.get(c, "rc")
        out += [(f"setup_slack_{c}_{rc}_ns", f"{per[c]['setup']:.3f}"),
                (f"hold_slack_{c}_{rc}_ns", f"{per[c]['hold']:.3f}"),
                (f"setup_slack_{c}_nomrc_ns", f"{nom[c]['setup']:.3f}"),
                (f"hold_slack_{c}_nomrc_ns", f"{nom[c]['hold']:.3f}"),
                (f"dac_arrival_{c}_ns", f"{per[c]['dac_arrival']:.3f}")]
    gray = min(min(d[c]["gray_setup"] for c in corners) for d in (per, nom))
    out += [("gray_slack_ns", f"{gray:.3f}"), ("gray_paths", str(cnt["gray_paths"])),
            ("cross_other", str(cnt["cross_other"]))]
    out += [(n, str(cnt[n])) for n in ("max_slew_violations", "max_capacitance_violations",
                                        "max_fanout_violations", "min_pulse_width_violations",
                                        "unconstrained_endpoints")]
    out += [("drc_violations", str(rdrc + k["drc"])), ("route_drc_violations", str(rdrc)),
            ("klayout_drc_violations", str(k["drc"])),
            ("klayout_rules", str(k["categories"]))]
    out += [(f"klayout_drc_rule_{rule_name(r)}", str(n)) for r, n in sorted(k["rules"].items())
            if not r.startswith("Ant.")]
    out += [("density_items_dropped", str(k["density_dropped"]))]
    for r, dms in sorted(k["dropped"].items()):
        # one item a rule (a global density); several: the lowest measure
        d, lim = min(dms)
        out += [(f"density_{rule_name(r)}_percent", f"{d:.2f}"),
                (f"density_{rule_name(r)}_min_percent", f"{lim:.2f}")]
    out += [("antenna_violations", str(ant_nets + k["antenna"])),
            ("route_antenna_violations", str(ant_nets)),
            ("klayout_antenna_violations", str(k["antenna"])),
            ("antenna_pin_violations", str(ant_pins)),
            ("equiv_fail", str(eq))]
    for pair, (n, u) in eq_pairs.items():
        out += [(f"equiv_{pair}_matched", str(n)), (f"equiv_{pair}_unproven", str(u))]
    out += [("gate_cases", str(gcases)),
            ("gate_failures", str(gfail))]
    if lvs:
        out += [("lvs_mismatch", str(lvs_verdict(_read(top / "lvs" / "run.log"))))]
    out += [("area_um2", f"{area:.0f}"), ("cells", str(cells))]
    out += [(f"power_{c}_mw", f"{pw[c]:.3f}") for c in corners]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("flow_dir")
    ap.add_argument("--corners", default="slow,fast")
    ap.add_argument("--no-lvs", action="store_true")
    a = ap.parse_args(argv)
    try:
        out = figures(a.flow_dir, tuple(a.corners.split(",")), lvs=not a.no_lvs)
    except FlowError as e:
        print(f"measure.flow: {e}", file=sys.stderr)
        return 1
    for k, v in out:
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
