"""Hand analysis (issue 2, item 5): the thesis's read-delay equation 4.3 and the read-disturb divider,
filled with sky130 operating points measured now by ngspice (benches/oppoint) and wire R, C read from the
PDK (wires.py). Writes reports/hand_analysis.md and build/results/hand.csv (informative rows).

Eq. 4.3 (M. Shah, VLSI Design of a Twin Register File, MS thesis, 1992, Ch. IV "Read Operation", eq. 4.3):
    Trd ~ (Rwdr + Rwl) (2 b Cgm2 + Cwl) + (Rm2 + Ri1pd + Rbt) (n/2 Cdm2 + Cbt)
For our 8T read port, filled as (assumptions, each stated once here):
  - Rwdr: the read-wordline driver's pull-up, a pfet of W = oppoint.DRIVER_PFET_W (switching resistance).
  - wordline: RWL runs over b 8T cells: length b * pitch_x; bitline: RBL runs over n rows: length
    n * pitch_y; pitch, layer and R, C per um as drawn (wires.line_rc: the 8T's layout view; C with the
    coupling to its neighbours, 3x3 tile).
  - 2 b Cgm2 -> b Cg(ra): the thesis's wordline drives two access gates per bit (two ports); our RWL drives
    one read-access gate per bit.
  - Rm2 + Ri1pd -> Reff(ra) + Reff(rd): the read stack, read-access in series with read-drive.
  - n/2 Cdm2 -> n Cd(ra): every row's read-access drain sits on RBL, counted whole (the thesis's n/2
    assumes mirrored rows sharing one drain; the report prints ra's drawn drain beside the estimate).
  - "~" becomes "=" with ln 2 per lumped RC (a step to its 50% point); the sense inverter is not included.
"""
from __future__ import annotations

import math

from latchmargin import REPORTS, cells, results, runner, spec, tech, wires
from latchmargin.benches import oppoint, read_disturb

ROWS, BITS = 16, 8
WL, BL = "RWL", "RBL"   # the 8T's read lines, as the transient bench (benches/read_access) models them
RATIOS = read_disturb.RATIOS
# the simulated divider must agree with the hand divider within 15 % or 50 mV, whichever is larger
DIVIDER_REL_TOL, DIVIDER_ABS_TOL = 0.15, 0.050


def _dev(result, kind: str, w: float, fig: str) -> float:
    return result.nominal[f"{oppoint.key(kind, w)}_{fig}"]


def eq43_terms(op_result, sizes: dict | None = None, rows: int = ROWS, bits: int = BITS) -> dict:
    """Every term of eq. 4.3 (ohm, farad, second) from one oppoint run."""
    s = (sizes or cells.nominal())["cell8t"]
    pitch_x, pitch_y = wires.line_pitch("cell8t", WL), wires.line_pitch("cell8t", BL)
    r_wl_um, c_wl_um = wires.line_rc("cell8t", WL)
    r_bl_um, c_bl_um = wires.line_rc("cell8t", BL)
    t = {
        "R_wdr": _dev(op_result, "p", oppoint.DRIVER_PFET_W, "reff"),
        "R_wl": r_wl_um * bits * pitch_x,
        "C_g_ra": _dev(op_result, "n", s["ra"]["w"], "cg"),
        "C_wl": c_wl_um * bits * pitch_x,
        "R_ra": _dev(op_result, "n", s["ra"]["w"], "reff"),
        "R_rd": _dev(op_result, "n", s["rd"]["w"], "reff"),
        "R_bl": r_bl_um * rows * pitch_y,
        "C_d_ra": _dev(op_result, "n", s["ra"]["w"], "cd"),
        "C_bl": c_bl_um * rows * pitch_y,
    }
    t["T_wordline"] = math.log(2) * (t["R_wdr"] + t["R_wl"]) * (bits * t["C_g_ra"] + t["C_wl"])
    t["T_bitline"] = math.log(2) * (t["R_ra"] + t["R_rd"] + t["R_bl"]) * (rows * t["C_d_ra"] + t["C_bl"])
    t["T_read"] = t["T_wordline"] + t["T_bitline"]
    return t


def read_delay_eq43(corner: str = "ss", temp: float = 125) -> float:
    """Eq. 4.3 read delay (s) on 16 rows x 8 bits at a corner, running the oppoint bench now."""
    return eq43_terms(runner.run_one(oppoint.jobs(corner, temp)[0]))["T_read"]


def divider_hand(curves: dict, ratio: float) -> float:
    """The "0" node voltage where the access device (bitline at VDD, gate VDD, source at V) delivers what
    the pull-down (gate VDD, drain at V) sinks. Measured per-device currents; the pull-down current is
    scaled linearly to width ratio * W_acc (the hand step), the other inverter's feedback is ignored."""
    scale = ratio * curves["w_acc"] / curves["w_pd"]
    v, f = curves["v"], [a - scale * p for a, p in zip(curves["acc"], curves["pd"])]
    for k in range(1, len(v)):
        if f[k - 1] > 0 >= f[k]:
            return v[k - 1] + (v[k] - v[k - 1]) * f[k - 1] / (f[k - 1] - f[k])
    raise ValueError(f"ratio {ratio}: no current balance below {v[-1]} V (the cell would flip)")


def divider_thesis(op_result, ratio: float, vdd: float, sizes: dict | None = None) -> float:
    """The thesis's fixed-resistor divider: VDD * Rpd / (Rpd + Racc), Rpd the linear on-resistance of the
    pull-down scaled to width ratio * W_acc, Racc the access device's switching resistance."""
    s = (sizes or cells.nominal())["cell8t"]
    r_pd = _dev(op_result, "n", s["pd"]["w"], "rlin") * s["pd"]["w"] / (ratio * s["acc"]["w"])
    r_acc = _dev(op_result, "n", s["acc"]["w"], "reff")
    return vdd * r_pd / (r_pd + r_acc)


def divider_table(op_tt, rd_result) -> list[dict]:
    c = oppoint.curves(op_tt)
    m = rd_result.nominal
    return [{"ratio": r, "hand": divider_hand(c, r), "thesis": divider_thesis(op_tt, r, op_tt.job.vdd),
             "sim": m[f"q0_r{k}"], "vm": m[f"vm_r{k}"]} for k, r in enumerate(rd_result.job.params["ratios"])]


def _tran_read_access() -> str:
    """The 16-row column bench's read access at ss 125 C, if it has run (build/results), for comparison
    (col16 only: the block's own read access is in the same results)."""
    got = [d for d in results.read_all() if d["figure"] == "read_access" and d["block"] == "col16"
           and d["corner"] == "ss" and float(d["temp_c"]) == 125 and d["netlist"] == "schematic"
           and d["samples"] in ("", "1")]   # nominal: a Monte Carlo row's value is its worst sample
    return ", ".join(dict.fromkeys(results.fmt(float(d["value"]), "s") for d in got)) or "not run yet"


def _md_table(head: list[str], rows: list[list]) -> str:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(x) for x in r) + " |" for r in rows]
    return "\n".join(lines)


def main(args=None) -> bool:
    sizes = cells.nominal()
    delay_corners = [("ss", 125), ("tt", 27), ("ff", -40)]
    jobs = [oppoint.jobs(c, t)[0] for c, t in delay_corners] + read_disturb.jobs("tt", 27)
    res = runner.run(jobs)
    ops = dict(zip(delay_corners, res[:3]))
    terms = {ct: eq43_terms(ops[ct], sizes) for ct in delay_corners}
    table = divider_table(ops[("tt", 27)], res[3])
    vdd = res[3].job.vdd

    def mono(key):
        return all(a[key] > b[key] for a, b in zip(table, table[1:]))

    # --- result rows (informative; names are not spec rows)
    figs = [results.Figure("col16", "read_access_hand", c, t, terms[(c, t)]["T_read"], "s")
            for c, t in delay_corners]
    for row in table:
        r = f"{row['ratio']:g}"
        figs += [results.Figure("cell8t", f"disturb_ratio{r}_hand", "tt", 27, row["hand"], "V"),
                 results.Figure("cell8t", f"disturb_ratio{r}_sim", "tt", 27, row["sim"], "V"),
                 results.Figure("cell8t", f"switch_ratio{r}_sim", "tt", 27, row["vm"], "V")]
    # the drawn pitches (the cells' layout views)
    area = {k: math.prod(wires.cell_pitch(k)) for k in ("cell8t", "twin_cell")}
    figs += [results.Figure("cell8t", "area_8t_hand", "layout", 27, area["cell8t"], "um2"),
             results.Figure("twin", "area_twin_hand", "layout", 27, area["twin_cell"], "um2")]
    results.write("hand", figs)

    # --- report
    t = terms[("ss", 125)]
    lim = spec.load()["read_access"].limit
    unit = {"R": (1, "ohm"), "C": (1e15, "fF"), "T": (1e12, "ps")}
    term_rows = [[k, f"{v * unit[k[0]][0]:.4g} {unit[k[0]][1]}",
                  f"{terms[('tt', 27)][k] * unit[k[0]][0]:.4g}", f"{terms[('ff', -40)][k] * unit[k[0]][0]:.4g}"]
                 for k, v in t.items()]
    div_rows = [[f"{r['ratio']:g}", f"{sizes['cell8t']['acc']['w'] * r['ratio']:.2f}", f"{r['hand'] * 1e3:.0f}",
                 f"{r['thesis'] * 1e3:.0f}", f"{r['sim'] * 1e3:.0f}", f"{r['vm'] * 1e3:.0f}",
                 f"{(r['vm'] - r['sim']) * 1e3:.0f}"] for r in table]
    hand_fig = {"read_access": f"{t['T_read'] * 1e9:.3f} ns (eq. 4.3, ss 125 C); transient: {_tran_read_access()}",
                "area_8t": f"{area['cell8t']:.2f} um2 (drawn pitch, cells/cell8t_layout.yaml)",
                "area_twin": f"{area['twin_cell']:.2f} um2 (drawn pitch, cells/twin_cell_layout.yaml)"}
    spec_rows = []
    for name, row in spec.load().items():
        status = f"revised: {row.revised_because}" if row.revised_because else "confirmed"
        spec_rows.append([name, f"{row.op} {results.fmt(row.limit, row.unit)}",
                          results.fmt(row.brief_limit, row.unit), hand_fig.get(name, "-"), status])
    px, py = wires.cell_pitch("cell8t")
    rw, cw = wires.line_rc("cell8t", WL)
    rb, cb = wires.line_rc("cell8t", BL)
    wl_layer, bl_layer = wires.line("cell8t", WL)["layer"], wires.line("cell8t", BL)["layer"]
    ra, w_ra = cells.view("cell8t")["devices"]["ra"], sizes["cell8t"]["ra"]["w"]
    ad_est, pd_est = oppoint.DIFF_LEN_UM * w_ra, 2 * (oppoint.DIFF_LEN_UM + w_ra)   # oppoint's drain estimate
    ri, ci = wires.rc_per_um(wires.MAGIC_LAYERS[bl_layer])
    md = f"""# Hand analysis (generated by `python -m latchmargin hand`; do not edit)

Every figure below was computed in this run: device operating points by ngspice (`benches/oppoint`,
`benches/read_disturb`); cell pitch and wire R and C per um as drawn, from the 8T's layout view
`latchmargin/cells/cell8t_layout.yaml` (generated from the layout by `latchmargin/layout/cellview.py`: R from
the drawn width and the sheet resistance of `$PDK_ROOT/{wires.TECH_FILE.relative_to(tech.PDK_ROOT)}`, C with
coupling from Magic's extraction of a 3x3 tile).

## Read delay, eq. 4.3, {ROWS} rows x {BITS} bits

    Trd = ln2 (Rwdr + Rwl)(b Cg_ra + Cwl) + ln2 (R_ra + R_rd + Rbl)(n Cd_ra + Cbl)

Assumptions: wordline driver pull-up pfet W = {oppoint.DRIVER_PFET_W} um; RWL on {wl_layer} over {BITS} 8T
cells ({BITS} x {px:g} um; {rw:.3g} ohm/um, {cw * 1e18:.1f} aF/um as drawn, with coupling), RBL on {bl_layer} over
{ROWS} rows ({ROWS} x {py:g} um; {rb:.3g} ohm/um, {cb * 1e18:.1f} aF/um; an isolated {bl_layer} wire of the minimum
width would be {ci * 1e18:.1f} aF/um); one read-access gate per bit on RWL
(the thesis's 2b counts two access gates); the bitline pull-down is the read stack (read-access + read-drive
in series, switching resistances); every row's read-access drain on RBL (n, not the thesis's n/2 with
shared contacts); drain diffusion {oppoint.DIFF_LEN_UM} um long ({ad_est:.4g} um2, {pd_est:.4g} um; as drawn, ra's drain
on RBL: ad {ra['ad']:g} um2, pd {ra['pd']:g} um). Lumped RC to 50 % (ln 2); sense inverter
not included, nor the earlier stages of the wordline driver chain: the transient bench measures from the
driver chain's input to the sense output, so it should come out above this figure. Cell pitch and lines
as the transient bench models them (the 8T's layout view).

{_md_table(["term", "ss 125 C", "tt 27 C", "ff -40 C"], term_rows)}

Read delay by eq. 4.3 at ss 125 C: **{t['T_read'] * 1e9:.3f} ns** against the {lim * 1e9:g} ns limit, a factor
{lim / t['T_read']:.0f} below it: what eq. 4.3 leaves out (sense inverter, the driver's own input) would
have to multiply it by that factor to reach the limit, so the limit is confirmed.
Transient bench (read_access, ss 125 C, schematic): {_tran_read_access()}.

## Read-disturb divider (tt 27 C)

For the 8T cell this divider acts on the **write port**: a half-selected cell on an active write wordline
(WWL on, write bitlines at VDD) connects a precharged line to its "0" node through the write-access nfet.
The decoupled read port never connects a bitline to a storage node, so reading cannot disturb the cell.
Access W = {sizes['cell8t']['acc']['w']} um fixed; pull-down W = ratio x access W.

- hand: current balance of the measured access and pull-down currents (pull-down measured at
  W = {sizes['cell8t']['pd']['w']} um and scaled linearly in W), no feedback from the other inverter;
- thesis: fixed-resistor divider VDD Rpd / (Rpd + Racc) (linear Rpd, switching Racc);
- sim: the "0" node of a real 8T cell in ngspice; switching point: VTC midpoint of the inverter reading it.

{_md_table(["ratio", "pd W (um)", "hand (mV)", "thesis R (mV)", "sim (mV)", "switching point (mV)",
            "margin (mV)"], div_rows)}

Ordering (larger ratio, lower disturb voltage, monotonic over 1..4): hand {'yes' if mono('hand') else 'NO'},
sim {'yes' if mono('sim') else 'NO'}. The disturb voltage stays far below the switching point at every ratio; the
thesis's fixed-resistor form overestimates it (the access nfet is saturated with a shrinking Vgs, not a
resistor), the current balance does not. Agreement tolerance hand vs sim: {DIVIDER_REL_TOL:.0%} or
{DIVIDER_ABS_TOL * 1e3:.0f} mV, whichever is larger.

## Specification (milestone 1)

{_md_table(["row", "limit", "brief", "hand figure", "status"], spec_rows)}
"""
    vts = cell_vts()
    md += low_supply_section(vts, low_supply_limits(vts))
    REPORTS.mkdir(parents=True, exist_ok=True)
    (REPORTS / "hand_analysis.md").write_text(md)

    print(f"eq. 4.3 read delay: " + ", ".join(f"{c} {tc} C {terms[(c, tc)]['T_read'] * 1e9:.3f} ns"
                                                 for c, tc in delay_corners))
    for r in table:
        print(f"ratio {r['ratio']:g}: disturb hand {r['hand'] * 1e3:.0f} mV, sim {r['sim'] * 1e3:.0f} mV, "
              f"switching point {r['vm'] * 1e3:.0f} mV")
    print(f"ordering monotonic: hand {mono('hand')}, sim {mono('sim')}; report {REPORTS / 'hand_analysis.md'}")
    v = verdict([terms[ct]["T_read"] for ct in delay_corners], table, spec.load()["read_access"])
    if not all(v.values()):
        print("hand analysis FAILED: " + ", ".join(f"{k} {ok}" for k, ok in v.items()))
        return False
    return True


def verdict(t_reads: list[float], table: list[dict], read_row) -> dict[str, bool]:
    """What the hand analysis judges: eq. 4.3's read delay positive and within the read-access row (its own
    sense: <= limit passes) at every corner; the divider hand vs simulation within max(15 %, 50 mV) (equal
    passes); the disturb voltage strictly below the switching point (equal would flip); the ordering
    strictly decreasing with the ratio, in hand and in simulation."""
    mono = lambda key: all(a[key] > b[key] for a, b in zip(table, table[1:]))  # noqa: E731
    return {"eq. 4.3 within the read-access row": bool(t_reads) and all(t > 0 and read_row.passes(t)
                                                                       for t in t_reads),
            "divider hand vs sim within tolerance": bool(table) and all(
                abs(r["sim"] - r["hand"]) <= max(DIVIDER_REL_TOL * r["sim"], DIVIDER_ABS_TOL) for r in table),
            "disturb below the switching point": bool(table) and all(r["sim"] < r["vm"] for r in table),
            "ordering (hand)": mono("hand"), "ordering (sim)": mono("sim")}


# ---- the 1.2 V low-supply mode (issue 10): limits of spec/twin_rf_1v2.yaml, derived from spec/twin_rf.yaml
#
# Device model for the scaling (a hand model, stated here once): the alpha-power law (Sakurai-Newton) made
# smooth through threshold the EKV way, so the VTC stays defined when VDD < Vtn + |Vtp| (true at 1.2 V):
#     Vov = 2 n phi_t ln(1 + exp((Vgs - Vt) / (2 n phi_t)))    (-> Vgs - Vt above, exponential below)
#     Id  = (W/L) k Vov^alpha tanh(Vds / Vdsat) (1 + lambda Vds),   Vdsat = p Vov^(alpha/2) + 2 phi_t
# Vt is each cell device's constant-current threshold (100 nA W/L at |Vds| 0.1 V), run now by
# benches/mismatch (nominal, no mismatch). Everything else is an assumption, named:
LOW_VDD = 1.2
ALPHA = 1.3                # velocity-saturation index of 150 nm sky130 devices (1 = saturated, 2 = square law)
SUB_N = 1.4                # subthreshold slope factor: S = n (kT/q) ln 10 = 84 mV/dec at 27 C
LAMBDA = 0.1               # channel-length modulation (1/V): the inverter's finite gain
VDSAT_P = 0.5              # Vdsat coefficient (V^(1 - alpha/2)): Vdsat ~ 0.6 V at 1.8 V overdrive
MOBILITY_RATIO = 3.0       # un / up (sizes.yaml reasons with the same "hole mobility about a third")
DIBL_ETA = 0.06            # V/V: Vt drop per volt of drain bias, sets how off-current falls with VDD
# (corner, temp) where each row's Vt is taken: typical for the margins' scale, the row's own corners for delay
LOW_VDD_POINTS = [("tt", 27)] + sorted({(c, t) for name in ("read_access", "transfer_time")
                                         for c in spec.load()[name].corners for t in spec.load()[name].temps})


def _vt_devices(sizes: dict) -> list[dict]:
    s = sizes["cell8t"]
    return [{"kind": "n", **s["pd"]}, {"kind": "p", **s["pu"]}, {"kind": "n", **s["acc"]}]


def cell_vts(points=LOW_VDD_POINTS, sizes: dict | None = None) -> dict:
    """{(corner, temp): {"pd": Vt, "pu": |Vt|, "acc": Vt}} by the mismatch bench's constant-current method."""
    from latchmargin.benches import mismatch
    sizes = sizes or cells.nominal()
    devs = _vt_devices(sizes)
    res = runner.run([mismatch.jobs(c, t, devices=devs)[0] for c, t in points])
    return {(r.job.corner, r.job.temp): {k: r.nominal[f"vth{i + 1}"] for i, k in enumerate(("pd", "pu", "acc"))}
            for r in res}


def _phi_t(temp: float) -> float:
    return 8.617e-5 * (temp + 273.15)


def _vov(vgs: float, vt: float, temp: float) -> float:
    a = 2 * SUB_N * _phi_t(temp)
    x = (vgs - vt) / a
    return a * (x + math.log1p(math.exp(-x)) if x > 30 else math.log1p(math.exp(x)))


def drain_current(vgs, vds, vt, w_over_l, temp=27, k=1.0):
    """The hand model's drain current (arbitrary unit k; only ratios are used)."""
    vov = _vov(vgs, vt, temp)
    vdsat = VDSAT_P * vov ** (ALPHA / 2) + 2 * _phi_t(temp)
    return w_over_l * k * vov ** ALPHA * math.tanh(vds / vdsat) * (1 + LAMBDA * vds)


def _wl(d):
    return d["w"] / d["l"]


def inverter_vtc(vdd: float, vt: dict, sizes: dict, temp=27, points=241):
    """(vin, vout) of the cell's storage inverter (pu over pd) in the hand model."""
    from scipy.optimize import brentq
    s = sizes["cell8t"]
    vin = [vdd * i / (points - 1) for i in range(points)]
    out = []
    for x in vin:
        f = lambda y: (drain_current(x, y, vt["pd"], _wl(s["pd"]), temp)   # noqa: E731
                       - drain_current(vdd - x, vdd - y, vt["pu"], _wl(s["pu"]), temp, 1 / MOBILITY_RATIO))
        out.append(brentq(f, 0.0, vdd))
    return vin, out


def hold_snm_hand(vdd: float, vt: dict, sizes: dict, temp=27) -> float:
    """Smaller butterfly lobe of two hand-model VTCs (the same 45-degree squares as the hold bench)."""
    import numpy as np
    from latchmargin.benches import dc
    x, y = (np.array(a) for a in inverter_vtc(vdd, vt, sizes, temp))
    q0, q1, _ = dc.butterfly_lobes(x, y, x, y)
    return min(q0, q1)


def write_trip_hand(vdd: float, vt: dict, sizes: dict, temp=27) -> float:
    """Bitline voltage where the access nfet (gate VDD) pulls the "1" node down to the other inverter's
    switching point VM against the pull-up (gate at 0): acc current = pu current at Q = VM."""
    from scipy.optimize import brentq
    s = sizes["cell8t"]
    vin, vout = inverter_vtc(vdd, vt, sizes, temp)
    vm = next(a for a, b in zip(vin, vout) if b <= a)
    i_pu = drain_current(vdd, vdd - vm, vt["pu"], _wl(s["pu"]), temp, 1 / MOBILITY_RATIO)
    return brentq(lambda vb: drain_current(vdd - vb, vm - vb, vt["acc"], _wl(s["acc"]), temp) - i_pu, 0.0, vm)


def delay_factor(vt: float, temp: float, vdd: float = LOW_VDD, vdd0: float = spec.NOMINAL_VDD) -> float:
    """t(vdd)/t(vdd0) for t ~ C V / Ion(V), Ion the hand model's on-current (Vgs = Vds = V)."""
    ion = lambda v: drain_current(v, v, vt, 1.0, temp)   # noqa: E731
    return (vdd / vdd0) * ion(vdd0) / ion(vdd)


def leakage_factor(temp: float = 27, vdd: float = LOW_VDD, vdd0: float = spec.NOMINAL_VDD) -> float:
    """I_off(vdd)/I_off(vdd0): DIBL raises Vt by eta dV, and subthreshold current falls by 10^(eta dV / S)."""
    s = SUB_N * _phi_t(temp) * math.log(10)
    return 10 ** (-DIBL_ETA * (vdd0 - vdd) / s)


def low_supply_limits(vts: dict, sizes: dict | None = None, nominal: dict | None = None) -> dict:
    """{row: (limit at 1.2 V, why)} for every row of spec/twin_rf.yaml, from its 1.8 V limit."""
    sizes = sizes or cells.nominal()
    rows = nominal or spec.load()
    tt = vts[("tt", 27)]
    out = {}
    s18, s12 = hold_snm_hand(spec.NOMINAL_VDD, tt, sizes), hold_snm_hand(LOW_VDD, tt, sizes)
    out["hold_snm"] = (round(float(rows["hold_snm"].limit * s12 / s18), 3),
                       f"hand-model butterfly of the cell's inverter (tt 27 C Vt pd {tt['pd']:.3f} V, pu "
                       f"{tt['pu']:.3f} V): SNM {s18 * 1e3:.0f} mV at 1.8 V, {s12 * 1e3:.0f} mV at 1.2 V; the "
                       f"1.8 V floor scaled by that ratio {s12 / s18:.3f} (supply and inverter gain together)")
    w18, w12 = write_trip_hand(spec.NOMINAL_VDD, tt, sizes), write_trip_hand(LOW_VDD, tt, sizes)
    out["write_trip"] = (round(float(rows["write_trip"].limit * w12 / w18), 3),
                         f"hand-model ratioed write (acc against pu at the other inverter's VM, tt 27 C): "
                         f"{w18 * 1e3:.0f} mV at 1.8 V, {w12 * 1e3:.0f} mV at 1.2 V; the 1.8 V floor scaled "
                         f"by {w12 / w18:.3f}")
    for name, why in (("read_access", "read stack and sense (nfet), wordline driver pull-up (pfet)"),
                      ("transfer_time", "the transfer control's gates and rail drivers, nfet and pfet")):
        r = rows[name]
        f = {(c, t, k): delay_factor(vts[(c, t)][k], t) for c in r.corners for t in r.temps
             for k in ("pd", "pu")}
        (c, t, k), worst = max(f.items(), key=lambda kv: kv[1])
        out[name] = (round(r.limit * worst, 11),
                     f"t ~ C V / Ion(V), alpha-power law (alpha {ALPHA}): {why}; the slowest factor over the "
                     f"row's corners is the {'nfet' if k == 'pd' else 'pfet'} at {c} {t} C (Vt "
                     f"{vts[(c, t)][k]:.3f} V): x{worst:.2f} on the 1.8 V limit")
    out["retention_voltage"] = (rows["retention_voltage"].limit,
                                "unchanged: the lowest supply that holds data does not depend on the nominal one")
    lf = leakage_factor(27)
    out["cell_leakage"] = (round(rows["cell_leakage"].limit * lf, 13),
                           f"subthreshold off-current with DIBL (eta {DIBL_ETA} V/V, S "
                           f"{SUB_N * _phi_t(27) * math.log(10) * 1e3:.0f} mV/dec at 27 C): x{lf:.2f} for 0.6 V "
                           f"less drain bias; the 1.8 V limit scaled by it (same leakage share of the budget)")
    for name in ("area_8t", "area_twin"):
        out[name] = (rows[name].limit, "unchanged: layout, independent of the supply")
    out["mc_margin_failures"] = (rows["mc_margin_failures"].limit,
                                 "unchanged: no sample may miss its (1.2 V) row")
    missing = set(rows) - set(out)
    if missing:
        raise ValueError(f"no 1.2 V derivation for row(s) {sorted(missing)}")
    return out


# The sizes the 1.2 V limits were derived with, once, at issue 10's first milestone (acc 0.64). The limits
# stay frozen: a later resize (acc 0.84, for the 1.2 V write trip's Monte Carlo) moves the derivation but
# not the limit; the report prints both, and a limit stricter than today's derivation is kept as it is.
LIMIT_SIZES_1V2 = cells.with_sizes(cell8t={"acc": {"w": 0.64, "l": 0.15}})


def frozen_low_supply_limits() -> tuple[dict, dict]:
    """(vts, limits) of the derivation at LIMIT_SIZES_1V2: what spec/twin_rf_1v2.yaml must equal."""
    vts = cell_vts(sizes=LIMIT_SIZES_1V2)
    return vts, low_supply_limits(vts, LIMIT_SIZES_1V2)


def low_supply_section(vts: dict, limits: dict) -> str:
    """The report section of the derivation (reports/hand_analysis.md): vts and limits at today's sizes,
    beside the derivation at the sizes of the freeze, which the yaml holds."""
    rows = spec.load()
    low = spec.load(spec.SPEC_1V2) if spec.SPEC_1V2.exists() else {}
    vts0, frozen = frozen_low_supply_limits()
    table = [[n, f"{r.op} {results.fmt(r.limit, r.unit)}", f"{r.op} {results.fmt(frozen[n][0], r.unit)}",
              (results.fmt(low[n].limit, r.unit) + ("" if abs(low[n].limit - frozen[n][0]) <= 1e-15 else
                                                     " **differs**")) if n in low else "no yaml row",
              f"{r.op} {results.fmt(limits[n][0], r.unit)}", frozen[n][1]] for n, r in rows.items()]
    acc0, acc = LIMIT_SIZES_1V2["cell8t"]["acc"], cells.nominal()["cell8t"]["acc"]
    vt_rows = [[f"{c} {t} C", f"{v['pd']:.3f}", f"{v['pu']:.3f}", f"{v['acc']:.3f}"] for (c, t), v in vts.items()]
    return f"""
## 1.2 V low-supply mode: limits of spec/twin_rf_1v2.yaml (issue 10)

Each 1.2 V limit is the 1.8 V limit of spec/twin_rf.yaml times a hand-model ratio (`hand.low_supply_limits`).
Hand model: alpha-power law smoothed through threshold (alpha {ALPHA}, n {SUB_N}, lambda {LAMBDA}/V,
un/up {MOBILITY_RATIO:g}, DIBL eta {DIBL_ETA} V/V: assumptions), with the cell devices' constant-current
thresholds run now (benches/mismatch, nominal):

{_md_table(["point", "Vt pd (V)", "abs Vt pu (V)", "Vt acc (V)"], vt_rows)}

The limits were derived once, with the 8T's write access at {acc0["w"]:g}/{acc0["l"]:g} um, and stay frozen
(`hand.LIMIT_SIZES_1V2`). Today's sizes (access {acc["w"]:g}/{acc["l"]:g} um) move the derivation: it is
printed beside, never copied into the yaml. Thresholds at the sizes of the freeze: tt 27 C Vt acc
{vts0[("tt", 27)]["acc"]:.3f} V.

{_md_table(["row", "1.8 V limit", "1.2 V derived (freeze)", "1.2 V yaml", "derived at today's sizes",
            "why (freeze)"], table)}
"""


def write_low_supply_section(path=None) -> dict:
    """(Re)write only the 1.2 V section of reports/hand_analysis.md (the lowvdd step runs this; `hand`
    writes the whole file). Returns the derived limits."""
    path = path or REPORTS / "hand_analysis.md"
    vts = cell_vts()
    limits = low_supply_limits(vts)
    text = path.read_text() if path.exists() else "# Hand analysis\n"
    head = text.split("\n## 1.2 V low-supply mode")[0].rstrip("\n") + "\n"
    path.write_text(head + low_supply_section(vts, limits))
    return limits
