"""Figures of the logic's stock OpenROAD flow (flow/run.tcl), read from the flow's own reports.

    python3 -m measure.flow FLOW_DIR [--corners slow,fast]

FLOW_DIR is the flow's WORK_HOME (build/flow); reports and logs lie under
reports|logs/ihp-sg13g2/jetrelock_ctrl/base/. Printed, one `name = value` a line:

  setup_slack_ns, hold_slack_ns   the worst over the corners (6_corners.rpt, written in the
                                  final report's session after routing: RCX parasitics, the
                                  SDC's 5% derate, propagated clocks), and each corner's
                                  setup_slack_CORNER_ns, hold_slack_CORNER_ns; the worst must
                                  agree with the stock final metrics (6_report.json) within
                                  1 ps
  dac_arrival_CORNER_ns           latest arrival at the DAC lines after the clock edge at clk
  drc_violations                  the detailed router's final report (5_route_drc.rpt) plus
                                  the platform's KLayout deck on the GDS (6_drc.lyrdb)
  route_drc_violations, klayout_drc_violations   the two parts
  density_rule_violations         KLayout's items under the kit's density rules (global and
                                  800 um window densities of Activ, GatPoly and the metals:
                                  the chip's, met with the chip's fill), reported apart and
                                  not in drc_violations
  antenna_violations              nets over the antenna rules after routing (the last
                                  ANT-0002 of 5_2_route.log; its report drt_antennas.log must
                                  exist), and antenna_pin_violations (ANT-0001)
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


def corner_slacks(text, corners):
    """6_corners.rpt: lines `corner NAME setup|hold|dac_arrival VALUE` (ns).
    Returns {corner: {kind: value}}; each corner must have one setup, hold and dac_arrival."""
    out = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        m = re.fullmatch(rf"corner (\S+) (setup|hold|dac_arrival) ({NUM})\s*", line)
        if not m:
            raise FlowError(f"unreadable corner line: {line!r}")
        c, kind, v = m.group(1), m.group(2), float(m.group(3))
        if kind in out.setdefault(c, {}):
            raise FlowError(f"two {kind} lines for corner {c}")
        out[c][kind] = v
    for c in corners:
        for kind in ("setup", "hold", "dac_arrival"):
            if kind not in out.get(c, {}):
                raise FlowError(f"no {kind} slack for corner {c}")
    extra = set(out) - set(corners)
    if extra:
        raise FlowError(f"corners not asked for: {sorted(extra)}")
    return out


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


# The kit's density rules (each rule's description in the report: "Global Metal1 density",
# "... coverage ratio for any 800 x 800 um2 chip area"; Activ, GatPoly, Metal1 to TopMetal2)
# hold for the whole chip and its windows, with the chip's fill: counted apart.
DENSITY_RULE = re.compile(r"density|coverage ratio", re.I)


def klayout_drc_count(text):
    """A KLayout report database (.lyrdb): (items, of which under the density rules) among the
    <item> entries under <items>; a rule is a density rule by its <category>'s description."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowError(f"KLayout DRC report is not XML: {e}")
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report's root is {root.tag}, not report-database")
    items, cats = root.find("items"), root.find("categories")
    if items is None or cats is None:
        raise FlowError("KLayout DRC report has no <items> or no <categories>")
    desc = {(c.findtext("name") or "").strip(): c.findtext("description") or ""
            for c in cats.findall("category")}
    n = dens = 0
    for it in items.findall("item"):
        cat = (it.findtext("category") or "").strip().strip("'")
        if cat not in desc:
            raise FlowError(f"KLayout DRC item of an unlisted rule {cat!r}")
        n += 1
        dens += bool(DENSITY_RULE.search(desc[cat]))
    return n, dens


def antenna(text):
    """(nets, pins) over the antenna rules: the last ANT-0002 and ANT-0001 lines."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if not nets or not pins:
        raise FlowError("no antenna check (ANT-0001/ANT-0002) in the detailed-route log")
    return int(nets[-1]), int(pins[-1])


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


def figures(flow_dir, corners=("slow", "fast")):
    rep = Path(flow_dir) / "reports" / SUB
    log = Path(flow_dir) / "logs" / SUB
    per = corner_slacks(_read(rep / "6_corners.rpt"), corners)
    setup, _ = worst(per, "setup")
    hold, _ = worst(per, "hold")
    m = metrics(_read(log / "6_report.json"))
    for kind, v in (("setup", setup), ("hold", hold)):
        ref = metric(m, f"finish__timing__{kind}__ws")
        if abs(ref - v) > 1e-3:
            raise FlowError(f"worst {kind} slack {v} ns against the final metrics' {ref} ns")
    route_log = _read(log / "5_2_route.log")
    rdrc = route_drc_count(_read(rep / "5_route_drc.rpt"))
    if rdrc != route_log_violations(route_log):
        raise FlowError("the route DRC report and the router's log disagree")
    kall, kdens = klayout_drc_count(_read(rep / "6_drc.lyrdb"))
    kdrc = kall - kdens
    _read(rep / "drt_antennas.log")
    ant_nets, ant_pins = antenna(route_log)
    cells, area = cell_usage(_read(log / "6_report.log"))
    if int(metric(m, "finish__design__instance__count__stdcell")) != cells:
        raise FlowError("the cell type report and the final metrics disagree on the cell count")
    if abs(metric(m, "finish__design__instance__area__stdcell") - area) > 1.0:
        raise FlowError("the cell type report and the final metrics disagree on the area")
    pw = power(_read(rep / "6_finish.rpt"), corners)
    out = [("setup_slack_ns", f"{setup:.3f}"), ("hold_slack_ns", f"{hold:.3f}")]
    for c in corners:
        out += [(f"setup_slack_{c}_ns", f"{per[c]['setup']:.3f}"),
                (f"hold_slack_{c}_ns", f"{per[c]['hold']:.3f}"),
                (f"dac_arrival_{c}_ns", f"{per[c]['dac_arrival']:.3f}")]
    out += [("drc_violations", str(rdrc + kdrc)), ("route_drc_violations", str(rdrc)),
            ("klayout_drc_violations", str(kdrc)), ("density_rule_violations", str(kdens)),
            ("antenna_violations", str(ant_nets)),
            ("antenna_pin_violations", str(ant_pins)), ("area_um2", f"{area:.0f}"),
            ("cells", str(cells))]
    out += [(f"power_{c}_mw", f"{pw[c]:.3f}") for c in corners]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("flow_dir")
    ap.add_argument("--corners", default="slow,fast")
    a = ap.parse_args(argv)
    try:
        out = figures(a.flow_dir, tuple(a.corners.split(",")))
    except FlowError as e:
        print(f"measure.flow: {e}", file=sys.stderr)
        return 1
    for k, v in out:
        print(f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
