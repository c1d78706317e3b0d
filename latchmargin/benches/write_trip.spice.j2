{# Write trip by bitline sweep, quasi-static: WWL on, the cell starts at Q=1; WBL ramps VDD->0 in `ramp`
   (1 us: the cell flips to Q=0), returns to VDD, then WBLB ramps VDD->0 (flips back to Q=1); `flat` (0.1 us)
   between the edges. A 1 us ramp is ~1e4 times the cell's time constant, so the transient traces the DC
   transfer curve of one cell instance through both polarities (same mismatch draw for both in Monte Carlo).
   The flip is far faster than a time step, so the trip is resolved to one step's bitline change (1 ns:
   1.8 mV). Trip = bitline voltage where the node being pulled down crosses VDD/2.
   params: block, data, t (the seven edge times, write_trip.edges), tstep, tmax (seconds). #}
{% extends "bench_base.spice.j2" %}
{% from "cell_netlist.j2" import cell_netlist, dut, node, other, subckt_of with context %}
{% set q, qb = node(block, "c", "q"), node(block, "c", "qb") %}
{% block netlist %}
{{ cell_netlist(subckt_of(block)) }}
{{ dut(block, "c") }}
Vdd vdd 0 {vdd}
Vwbl wbl 0 pwl(0 {vdd} {{t[0]}} {vdd} {{t[1]}} 0 {{t[2]}} 0 {{t[3]}} {vdd})
Vwblb wblb 0 pwl(0 {vdd} {{t[4]}} {vdd} {{t[5]}} 0 {{t[6]}} 0)
Vrbl rbl 0 {vdd}
Vwwl wwl 0 {vdd}
Vrwl rwl 0 0
.ic v({{q}})={vdd} v({{qb}})=0
{% if block in ("twin_a", "twin_b", "twin6_a", "twin6_b") %}
.ic v({{ other(block, "c", "q") }})={vdd} v({{ other(block, "c", "qb") }})=0
{% endif %}
{% endblock %}
{% block measure %}
tran {{tstep}} {{t[6]}} 0 {{tmax}} uic
{% if block.startswith("cell10t") %}
* on a collapsed virtual supply the node starts below VDD and sags before it flips: trip where Q = QB
meas tran trip_q1to0 find v(wbl) when v({{q}})=v({{qb}}) fall=1
meas tran trip_q0to1 find v(wblb) when v({{qb}})=v({{q}}) fall=1 from={{t[3]}}
{% else %}
meas tran trip_q1to0 find v(wbl) when v({{q}})={{vdd / 2}} fall=1
meas tran trip_q0to1 find v(wblb) when v({{qb}})={{vdd / 2}} fall=1 from={{t[3]}}
{% endif %}
echo "LM trip_q1to0=$&trip_q1to0"
echo "LM trip_q0to1=$&trip_q0to1"
{% if k is none %}
set wr_singlescale
wrdata {{data}}/wt_nom.txt v(wbl) v(wblb) v({{q}}) v({{qb}})
{% endif %}
{% endblock %}
