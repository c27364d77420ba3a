import math

import jinja2
import numpy as np

from tetra_sizer.topologies import r2r

INVARIANTS = ("headroom", "ib_over_tail", "monticelli_2x", "output_n_ib", "wp_wn_from_gm", "rz_over_2_gm")


def _number(value, digits=2):
    if value is None or not math.isfinite(value):
        return "none"
    return f"{value:.{digits}f}"


def _rows(assessment, spec):
    found = []
    for row, values, worst, passes in assessment.rows:
        if row.figure in r2r.NOT_PREDICTED:
            found.append({"name": row.name, "limit": row.limit_text, "value": "not predicted", "where": "",
                          "met": "", "kind": r2r.NOT_PREDICTED[row.figure]})
            continue
        where = ""
        if values and worst is not None and math.isfinite(worst):
            corner, vdd, _ = next(item for item in values if item[2] == worst)
            where = "every corner" if row.figure == r2r.AREA_FIGURE else f"{corner}, {vdd:g} V"
        equation = r2r.AREA_EQUATION if row.figure == r2r.AREA_FIGURE else r2r.FIGURES[row.figure][1]
        kind = "computed, stretch" if row.stretch else "computed"
        if row.figure in r2r.NOT_JUDGED:
            met = "not judged (estimate)"
        else:
            met = "yes" if passes else "**no**"
        found.append({"name": row.name, "limit": row.limit_text, "value": _number(worst), "where": where,
                      "met": met, "kind": f"{kind} ({equation})"})
    return found


def _conditions(assessment):
    found = []
    for (corner, vdd), figures in sorted(assessment.outputs.items(), key=lambda item: (-item[0][1], item[0][0])):
        if "error" in figures:
            found.append({"corner": corner, "vdd": f"{vdd:g}", "gain": figures["error"], **{
                key: "" for key in ("ugf", "pm", "spread", "iq", "low", "high", "offset", "slew", "mn", "mp")}})
            continue
        found.append({
            "corner": corner, "vdd": f"{vdd:g}",
            "gain": _number(r2r.FIGURES["loop.gain_db"][0](figures), 1),
            "ugf": _number(r2r.FIGURES["loop.ugf_mhz"][0](figures)),
            "pm": _number(r2r.FIGURES["loop.pm_deg"][0](figures), 1),
            "spread": _number(figures["gbw_spread_pct"], 1),
            "iq": _number(figures["iq_ua"], 1),
            "low": _number(figures["swing"]["low"], 1),
            "high": _number(figures["swing"]["high"], 1),
            "offset": _number(float(figures["offset_mv"][figures["mid"]])),
            "slew": _number(figures["slew_vus"]),
            "mn": f"{_number(float(np.min(figures['i_mn_ua'])), 1)} to {_number(float(np.max(figures['i_mn_ua'])), 1)}",
            "mp": f"{_number(float(np.min(figures['i_mp_ua'])), 1)} to {_number(float(np.max(figures['i_mp_ua'])), 1)}",
        })
    return found


def _sweep(assessment):
    found = []
    for (corner, vdd), figures in sorted(assessment.outputs.items(), key=lambda item: -item[0][1]):
        if corner != "tt" or "error" in figures:
            continue
        for index in np.flatnonzero(figures["coarse"]):
            found.append({
                "vdd": f"{vdd:g}", "vcm": f"{figures['vcm'][index]:.3f}", "mode": figures["mode"][index],
                "i_n": _number(figures["i_n"][index] * 1e6), "i_p": _number(figures["i_p"][index] * 1e6),
                "gm": _number(figures["gm"][index] * 1e6, 1), "gbw": _number(figures["gbw_mhz"][index]),
                "ugf": _number(figures["ugf_mhz"][index]), "pm": _number(figures["pm_deg"][index], 1),
            })
    return found


# The worst of each design check: the largest shortfall, then the value nearest its failure
WORST = {
    "switch_share": lambda check: (check.shortfall, check.value),
    "switch_sigmas": lambda check: (check.shortfall, -check.value),
    "pair_balance": lambda check: (check.shortfall, abs(check.value - 1)),
}


def render(assessment, spec, generator, provenance):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("tetra_sizer", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    top = max(spec.supplies)
    low = min(spec.supplies)
    design = assessment.outputs.get(("tt", top), {})
    offset = assessment.outputs.get(("tt", low), {})
    invariants = []
    for name in INVARIANTS:
        lines = assessment.invariants.get(name, [])
        invariants.append((name, "met at every corner and supply" if not lines else
                           f"**{len(lines)} failures**, worst: {lines[0]}"))
    checks = []
    for name, text in (("switch_share", "largest switch current over the sink"),
                       ("switch_sigmas", "the sink's margin over the switch current, in sigmas of their mismatch"),
                       ("pair_balance", "NMOS pair alone at the VDD step over the PMOS pair alone at the 0 V step")):
        found = [check for check in assessment.checks if check.name == name]
        if found:
            worst = max(found, key=WORST[name])
            met = "met" if all(check.shortfall == 0 for check in found) else "**missed**"
            checks.append((name, text, f"{worst.value:.3f} at {worst.where}", worst.limit, met))
    return environment.get_template("report.md.j2").render(
        checks=checks,
        generator=generator, spec_path=spec.path, tables=spec.tables, limits=spec.limits, provenance=provenance,
        s=assessment.sizing, groups=list(assessment.sizing.groups.values()),
        offset_target=spec.design["offset_target_mv"], pm_margin=f"{spec.design['pm_margin_deg']:g}",
        headroom_target=f"{spec.design['headroom_target_mv']:g}", rows=_rows(assessment, spec),
        conditions=_conditions(assessment), sweep=_sweep(assessment), invariants=invariants,
        top_vdd=f"{top:g}", branches=list(design.get("branches_ua", {}).items()),
        offset_vdd=f"{low:g}",
        offset_terms=[(name, float(value[offset["mid"]])) for name, value in offset.get("offset_terms", {}).items()],
        equations=[(name, text) for name, (_, text) in r2r.FIGURES.items()] + [(r2r.AREA_FIGURE, r2r.AREA_EQUATION)],
        not_predicted=list(r2r.NOT_PREDICTED.items()),
    )


def failing(assessment, limit=40):
    """Lines naming each binding check that fails, with the value reached, worst first."""
    lines = []
    for check in sorted(assessment.checks, key=lambda item: -item.shortfall):
        if not check.binding or check.shortfall <= 0:
            continue
        if math.isfinite(check.value):
            lines.append(f"{check.name} at {check.where}: {check.value:.4g}, needs {check.limit}")
        else:
            lines.append(f"{check.name}: {check.where}")
    if len(lines) > limit:
        lines = lines[:limit] + [f"... and {len(lines) - limit} more"]
    return lines
