{# Transistor-level periphery of the transient benches: inverters and inverter chains (wordline,
   transfer-line and write-bitline drivers, sized by logical effort in benches/tran.py), the PMOS
   precharge with its driver, and the sense inverter with a fan-out-of-4 load.
   Only sky130_fd_pr__nfet_01v8 / pfet_01v8; every driver ties its bodies to its supply. #}

{# one inverter; widths above 5 um are split into parallel fingers (m) to stay inside the model bins #}
{% macro inv(name, a, y, s) %}
{% set mn = ((s.wn / 5.0) | round(0, "ceil") | int) %}
{% set mp = ((s.wp / 5.0) | round(0, "ceil") | int) %}
X{{name}}p {{y}} {{a}} VDD VDD {{pfet}} w={{ "%.3f" % (s.wp / mp) }} l=0.15{% if mp > 1 %} m={{mp}}{% endif %}

X{{name}}n {{y}} {{a}} VSS VSS {{nfet}} w={{ "%.3f" % (s.wn / mn) }} l=0.15{% if mn > 1 %} m={{mn}}{% endif %}

{% endmacro %}

{# an inverter chain IN -> OUT, stages = [{wn, wp}, ...] (even count: non-inverting) #}
{% macro chain(name, stages) %}
.subckt {{name}} IN OUT VDD VSS
{% for s in stages %}
{{ inv("s" ~ loop.index, "IN" if loop.first else "n" ~ (loop.index - 1), "OUT" if loop.last else "n" ~ loop.index, s) }}
{% endfor %}
.ends {{name}}
{% endmacro %}

{# PMOS precharge of a read bitline: PC high = precharging (the driver inverts it onto the pfet gate) #}
{% macro precharge(p) %}
.subckt precharge PC BL VDD VSS
{{ inv("drv", "PC", "PCB", p.driver) }}
Xpc BL PCB VDD VDD {{pfet}} w={{p.w}} l=0.15
.ends precharge
{% endmacro %}

{# sense inverter on the bitline (high-skewed: trips early on a falling bitline), loaded by a
   fan-out-of-4 inverter #}
{% macro sense(s) %}
.subckt sense BL OUT VDD VSS
{{ inv("sen", "BL", "OUT", s) }}
{{ inv("fo4", "OUT", "LOADOUT", {"wn": 4 * s.wn, "wp": 4 * s.wp}) }}
.ends sense
{% endmacro %}

{# a distributed RC wire: `n` segments, taps <prefix>0 (driven end) .. <prefix>n; pi-segments #}
{% macro rc_wire(prefix, w) %}
{% for k in range(1, w.n + 1) %}
R{{prefix}}{{k}} {{prefix}}{{k - 1}} {{prefix}}{{k}} {{ "%.4g" % w.r_seg }}
C{{prefix}}{{k}}a {{prefix}}{{k - 1}} 0 {{ "%.4g" % (w.c_seg / 2) }}
C{{prefix}}{{k}}b {{prefix}}{{k}} 0 {{ "%.4g" % (w.c_seg / 2) }}
{% endfor %}
{% endmacro %}

{# ---- transfer control of the twin cell (cells/twin_cell.spice.j2; sizes.yaml xfer_ctl) ----
   xfer_pulse: IN (TA2B or TB2A at the block's pin) -> C, high for the copy window from IN's rise:
     C = IN and not(IN through `delay` inverters): nand2, then an inverter and the `out` chain to the
     rows' rail drivers. One per direction for the whole block.
   rail_driver: C -> RAIL (a file's core ground rail of one row, VSSA_r / VSSB_r): two inverters, the last
     sized `rail`; RAIL = C.
   t_driver: T = VSSA_r or VSSB_r: a nor2 of the row's two rails, an inverter and the `out` chain to the
     row's T line, so T opens only once a rail is up and closes only once both are down again. #}
{% macro xfer_ctl(c) %}
.subckt xfer_pulse IN C VDD VSS
{% for k in range(1, c.delay.stages + 1) %}
Xd{{k}}p d{{k}} {{ "IN" if k == 1 else "d" ~ (k - 1) }} VDD VDD {{pfet}} w={{c.delay.wp}} l={{c.delay.l}}
Xd{{k}}n d{{k}} {{ "IN" if k == 1 else "d" ~ (k - 1) }} VSS VSS {{nfet}} w={{c.delay.wn}} l={{c.delay.l}}
{% endfor %}
Xgp1 CN IN VDD VDD {{pfet}} w={{c.nand.wp}} l=0.15
Xgp2 CN d{{c.delay.stages}} VDD VDD {{pfet}} w={{c.nand.wp}} l=0.15
Xgn1 CN IN gn VSS {{nfet}} w={{c.nand.wn}} l=0.15
Xgn2 gn d{{c.delay.stages}} VSS VSS {{nfet}} w={{c.nand.wn}} l=0.15
{{ inv("o0", "CN", "c0", {"wn": 0.42, "wp": 0.84}) }}
{% for s in c.pulse_out %}
{{ inv("o" ~ loop.index, "c" ~ (loop.index - 1), "C" if loop.last else "c" ~ loop.index, s) }}
{% endfor %}
.ends xfer_pulse

.subckt rail_driver C RAIL VDD VSS
{{ inv("r1", "C", "CB", {"wn": 0.42, "wp": 0.84}) }}
{{ inv("r2", "CB", "RAIL", c.rail) }}
.ends rail_driver

.subckt t_driver RA RB T VDD VSS
Xnp1 nm RA VDD VDD {{pfet}} w={{c.nor.wp}} l=0.15
Xnp2 TN RB nm  VDD {{pfet}} w={{c.nor.wp}} l=0.15
Xnn1 TN RA VSS VSS {{nfet}} w={{c.nor.wn}} l=0.15
Xnn2 TN RB VSS VSS {{nfet}} w={{c.nor.wn}} l=0.15
{{ inv("t0", "TN", "t0", {"wn": 0.42, "wp": 0.84}) }}
{% for s in c.t_out %}
{{ inv("t" ~ loop.index, "t" ~ (loop.index - 1), "T" if loop.last else "t" ~ loop.index, s) }}
{% endfor %}
.ends t_driver
{% endmacro %}
