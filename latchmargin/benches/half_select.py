"""Write-port half-select SNM: the hold butterfly deck with the write wordline on and both write bitlines
held at VDD (the read-like disturb an 8T cell does see). The 8T read port only gates the read stack
with the storage node, so it cannot disturb it: no 6T read butterfly is drawn.

Figures: `half_select_snm` (smaller lobe; Monte Carlo needs it > 0), `half_select_snm_q0/_q1`.
"""
from latchmargin.benches import dc, hold_snm


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=dc.BLOCKS, vdd=1.8, **_):
    return hold_snm.jobs(corner, temp, samples, sizes, full, netlist, extracted, blocks,
                         bench="half_select", wwl_on=True, vdd=vdd)


def reduce(results):
    return hold_snm.lobes_figures(results, "half_select_snm")
