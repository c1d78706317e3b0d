"""Mismatch of isolated devices: the threshold each Monte Carlo sample draws, against the library's model.

The library's mismatch term (libs.tech/combined/continuous/models_fet.spice) is
    delvto = sw_mm_vth0 * AGAUSS(0,1,1) / sqrt(l*w*mult) * f(l, w)
with sw_mm_vth0 from models_global.spice (a Pelgrom-style slope) and f a geometry factor. Both are read
from the PDK at run time, so the predicted sigma is the library's, not ours.
"""
from __future__ import annotations

import math
import re

from latchmargin import runner, tech
from latchmargin.results import Measured

TEMPLATE = "mismatch.spice.j2"
# Minimum-area devices have the largest spread; the cell's devices come from sizes.yaml.
DEVICES = [{"kind": "n", "w": 0.42, "l": 0.15}, {"kind": "p", "w": 0.42, "l": 0.15},
           {"kind": "n", "w": 0.84, "l": 0.15}]

_CONT = tech.MODEL_DIR / "continuous"


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", devices=None):
    devs = devices or DEVICES
    return [runner.Job("mismatch", TEMPLATE, {"devices": devs}, corner=corner, temp=temp, samples=samples,
                       expect=[f"vth{i + 1}" for i in range(len(devs))])]


def reduce(results):
    out = []
    for r in results:
        for s, m in r.measures.items():
            for i, d in enumerate(r.job.params["devices"]):
                out.append(Measured(f"{d['kind']}fet_{d['w']}x{d['l']}", "vth_cc", "V", m[f"vth{i + 1}"], s,
                                    r.job.corner, r.job.temp))
    return out


def predicted_sigma(kind: str, w: float, l: float) -> float:
    """Sigma of the threshold shift that the library draws for one device (V).

    Evaluates the device's `delvto` expression twice, with AGAUSS = 1 and 0, the mismatch slope from
    models_global.spice and every corner offset at zero: the difference is one sigma."""
    dev = f"sky130_fd_pr__{kind}fet_01v8"
    glob = (_CONT / "models_global.spice").read_text()
    fet = (_CONT / "models_fet.spice").read_text()
    body = fet[fet.index(f".subckt  {dev}  d g s b"):]
    body = body[:body.index(".ends")]
    names = {"l": l, "w": w, "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0, "sqrt": math.sqrt}
    for m in re.finditer(r"^\+\s*(sw\w*)\s*=\s*\{(.*)\}\s*$", body, re.M):   # intermediate params
        names[m.group(1)] = m.group(2)

    def value(expr: str, g: float) -> float:
        expr = expr.replace("AGAUSS(0,1.0,1)", repr(g))
        for _ in range(4):  # expand intermediate parameters (swx_vth = {...})
            for k, v in names.items():
                if isinstance(v, str):
                    expr = re.sub(rf"\b{k}\b", f"({v})", expr)
            expr = expr.replace("AGAUSS(0,1.0,1)", repr(g))
        env = {k: v for k, v in names.items() if not isinstance(v, str)}
        for n in set(re.findall(r"\bsw\w+", expr)):
            mm = re.search(rf"^\+\s*{n}\s*=\s*([-+0-9.eE]+)", glob, re.M) if n.startswith("sw_mm_") else None
            env[n] = float(mm.group(1)) if mm else 0.0     # corner offsets at zero: only mismatch remains
        return eval(expr, {"__builtins__": {}}, env)  # noqa: S307 (PDK expression, arithmetic only)

    delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", body, re.M).group(1)
    return abs(value(delvto, 1.0) - value(delvto, 0.0))
