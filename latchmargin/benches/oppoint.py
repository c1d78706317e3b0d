"""Operating points of single sky130 nfet_01v8 / pfet_01v8 devices at our sizes: the hand-analysis inputs.

Per device: linear on-resistance, switching resistance, gate and drain capacitance (charge / VDD over a
full-swing step, so they are the effective switching values), and the current curves of the write-access
and pull-down devices in the read-disturb divider. Figures are per device; the hand analysis divides by W.
"""
from __future__ import annotations

from latchmargin import cells, runner
from latchmargin.results import Measured

TEMPLATE = "oppoint.spice.j2"
DIFF_LEN_UM = 0.29   # contacted drain/source: poly-licon 0.055 + licon 0.17 + diff enclosure 0.06 (layout estimate)
CURVE_V = [round(0.05 * k, 2) for k in range(0, 19)]   # storage-node voltages for the divider curves, 0..0.9 V
DRIVER_PFET_W = 1.68  # wordline-driver pull-up (2 x 0.84): an assumption of the hand analysis, stated there
FIGURES = ("rlin", "reff", "cg", "cd")
UNITS = {"rlin": "ohm", "reff": "ohm", "cg": "F", "cd": "F"}


def key(kind: str, w: float) -> str:
    return f"{kind}fet_w{w:g}".replace(".", "p")


def devices(sizes: dict) -> list[dict]:
    """Every distinct (type, W, L) of the twin register file's cells (the 8T and the twin's transfer
    devices: what the hand analysis models), plus the wordline-driver pfet."""
    seen = {}
    for cell in (sizes["cell8t"], sizes["twin"]):
        for name, d in cell.items():
            kind = "p" if name == "pu" else "n"
            seen[(kind, d["w"], d["l"])] = None
    seen[("p", DRIVER_PFET_W, 0.15)] = None
    return [{"key": key(k, w), "type": k, "w": w, "l": l} for (k, w, l) in seen]


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic"):
    sizes = sizes or cells.nominal()
    devs = devices(sizes)
    expect = [f"{d['key']}_{f}" for d in devs for f in FIGURES]
    expect += [f"{p}_i_{j}" for p in ("acc", "pd") for j in range(len(CURVE_V))]
    params = dict(devices=devs, dl=DIFF_LEN_UM, curve=CURVE_V, acc=sizes["cell8t"]["acc"],
                  pd=sizes["cell8t"]["pd"], sizes=sizes)
    return [runner.Job("oppoint", TEMPLATE, params, corner=corner, temp=temp, samples=samples, expect=expect)]


def reduce(results):
    out = []
    for r in results:
        for s, m in r.measures.items():
            for d in r.job.params["devices"]:
                for f in FIGURES:
                    out.append(Measured(d["key"], f, UNITS[f], m[f"{d['key']}_{f}"], s, r.job.corner,
                                        r.job.temp))
    return out


def curves(result) -> dict:
    """Divider curves of one nominal run: {"v": [...], "acc": [A...], "pd": [A...], "w_acc", "w_pd"}."""
    m, p = result.nominal, result.job.params
    n = len(p["curve"])
    return {"v": list(p["curve"]), "acc": [m[f"acc_i_{j}"] for j in range(n)],
            "pd": [m[f"pd_i_{j}"] for j in range(n)], "w_acc": p["acc"]["w"], "w_pd": p["pd"]["w"]}
