"""Read butterfly SNM of a cell that reads through its storage node (pseudo three-port 6T): the hold
butterfly deck with both word lines on and both bitlines held at VDD (precharged), i.e. both read ports
reading the same row at once, the worst case of a pseudo three-port read. Each stored 0 is pulled up
through its access nfet against its pull-down; the cell ratio pd/acc sets the figure.

Chosen for a cell by cells.stability_benches (read port "through_storage"); an 8T has no read butterfly.
Figures: `read_snm` (smaller lobe), `read_snm_q0` / `read_snm_q1`.
"""
from latchmargin.benches import hold_snm

BLOCKS = ("cell6t_p3",)


def jobs(corner="tt", temp=27, samples=None, sizes=None, full=False, netlist="schematic", extracted=None,
         blocks=BLOCKS, **_):
    return hold_snm.jobs(corner, temp, samples, sizes, full, netlist, extracted, blocks,
                         bench="read_snm", wwl_on=True)


def reduce(results):
    return hold_snm.lobes_figures(results, "read_snm")
