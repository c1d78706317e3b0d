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
