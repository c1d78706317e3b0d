{# The six-device twin (twin6_cell): two 8T cells (file A, file B) and two three-device transfer stacks.
   Retired from sign-off (issue 19): the brief's twin is twin_cell.spice.j2 (one transfer pair). This
   variant stays only because the block's layout is still drawn on it (layout/twin6_cell.py) until the block
   is laid out again on the new twin: the layout, its LVS and its extracted tests use this netlist.

   A->B (TA2B high): B is written from A's storage nodes, like a write whose "bitlines" are pull-down
   stacks gated by A's data, so A only ever sees gate load and cannot be disturbed:
        Q_B  --[ta_d1, gate QB_A]--+
                                   XA2B --[ta_en, gate TA2B]-- VSS
        QB_B --[ta_d2, gate Q_A ]--+
   If Q_A = 1 the stack pulls QB_B low (B becomes 1); if Q_A = 0 it pulls Q_B low (B becomes 0).
   B->A is the mirror (tb_*, TB2A). Each copy is a ratioed fight of a 2-device nfet stack against B's
   pull-up pfet: at minimum width the stack loses at slow-n corners and the copy fails (a planted fault
   of the brief); at the nominal width it wins with margin. #}
{% from "cell8t_devices.j2" import cell8t_devices with context %}
{% from "junctions.j2" import junction %}
{% set t = sizes.twin6 %}
{% set geom = sizes.junctions.twin6_cell %}
.subckt twin6_cell WBL_A WBLB_A RBL_A WWL_A RWL_A WBL_B WBLB_B RBL_B WWL_B RWL_B TA2B TB2A VDD VSS
* file A
{{ cell8t_devices(sizes.cell8t, "_A", geom, "_A") }}
* file B
{{ cell8t_devices(sizes.cell8t, "_B", geom, "_B") }}
* transfer A->B
Xta_d1 Q_B  QB_A XA2B VSS {{nfet}} w={{t.xfer.w}} l={{t.xfer.l}} {{ junction(geom.ta_d1, t.xfer.w) }}
Xta_d2 QB_B Q_A  XA2B VSS {{nfet}} w={{t.xfer.w}} l={{t.xfer.l}} {{ junction(geom.ta_d2, t.xfer.w) }}
Xta_en XA2B TA2B VSS  VSS {{nfet}} w={{t.xfer_en.w}} l={{t.xfer_en.l}} {{ junction(geom.ta_en, t.xfer_en.w) }}
* transfer B->A
Xtb_d1 Q_A  QB_B XB2A VSS {{nfet}} w={{t.xfer.w}} l={{t.xfer.l}} {{ junction(geom.tb_d1, t.xfer.w) }}
Xtb_d2 QB_A Q_B  XB2A VSS {{nfet}} w={{t.xfer.w}} l={{t.xfer.l}} {{ junction(geom.tb_d2, t.xfer.w) }}
Xtb_en XB2A TB2A VSS  VSS {{nfet}} w={{t.xfer_en.w}} l={{t.xfer_en.l}} {{ junction(geom.tb_en, t.xfer_en.w) }}
.ends twin6_cell
