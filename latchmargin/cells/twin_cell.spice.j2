{# Twin register-file cell, as the brief draws it: two 8T halves (file A, file B) and one transfer pair.

        file A (8T)                         file B (8T)
     Q_A  ---------[tp1, gate T]---------  Q_B
     QB_A ---------[tp2, gate T]---------  QB_B
     core pull-downs -> VSSA               core pull-downs -> VSSB

   Each file's storage core returns to its own ground rail (VSSA, VSSB), driven per row by the transfer
   control in the periphery (cells/periphery.spice.j2: xfer_pulse, rail_driver, t_driver); the read stacks,
   the pull-ups and every body stay on VSS / VDD. Outside a copy both rails are at 0 V and T is low: two
   independent 8T cells. A->B: the control raises VSSB to VDD (B's latch is unpowered and follows A through
   the pair once T opens), then lowers it while T is still on (B regenerates from A's value), then T closes.
   A keeps its full supply throughout and cannot be overwritten; its disturb is the pair's load.
   Junctions: every device's ad/as/pd/ps as drawn in the twin's own layout (cells/twin_cell_layout.yaml,
   generated from latchmargin/layout/twin_cell.py). #}
{% from "cell8t_devices.j2" import cell8t_devices with context %}
{% from "junctions.j2" import junction %}
{% set geom = sizes.junctions.twin_cell %}
{% set tp = sizes.twin.pass %}
.subckt twin_cell WBL_A WBLB_A RBL_A WWL_A RWL_A WBL_B WBLB_B RBL_B WWL_B RWL_B T VSSA VSSB VDD VSS
* file A
{{ cell8t_devices(sizes.cell8t, "_A", geom, "_A", "VSSA") }}
* file B
{{ cell8t_devices(sizes.cell8t, "_B", geom, "_B", "VSSB") }}
* the transfer pair
Xtp1 Q_A  T Q_B  VSS {{nfet}} w={{tp.w}} l={{tp.l}} {{ junction(geom.tp1, tp.w) }}
Xtp2 QB_A T QB_B VSS {{nfet}} w={{tp.w}} l={{tp.l}} {{ junction(geom.tp2, tp.w) }}
.ends twin_cell
