{# The twin register file block: `rows` x `cols` twin cells (file A, file B) with their periphery, all
   sky130_fd_pr__nfet_01v8 / pfet_01v8 (pins and timing: views/twin_rf16x8_pins.md).

     transfer:           TA2B, TB2A pins -> one pulse generator each (xfer_pulse: the copy window) ->
                         per row, the destination file's core ground rail driver (rail_driver: VSSB<r>
                         for TA2B, VSSA<r> for TB2A) and the row's T line (t_driver: T = VSSA or VSSB)
     per row r:          RWL_A<r>, WWL_A<r>, RWL_B<r>, WWL_B<r> pins -> word-line driver chains -> lines
     per column c, file: read bitline: precharge pfet + its driver (PC pin), sense inverter -> DOUT_<f><c>
                         write bitlines: D = DIN_<f><c> when WE_<f> is high, both idle high otherwise:
                         WBL = nand(WE, not D), WBLB = nand(WE, D), each through a driver chain.
   Lines are distributed RC wires (one pi-segment per cell) unless `wires` is false (the LVS form).
   twin = "twin6_cell": the six-device twin instead, with one transfer-line driver chain per row and
   direction from the TA2B / TB2A pins (the block layout is still drawn on it).
   Context: rows, cols, sizes, blk (driver stages and wires: benches/pattern.block_params), wires, faults,
   twin, nfet, pfet (and `extracted` for the cell swap through cell_netlist.j2).
   faults = {"read_gate_open": (row, col, file)}: that cell's read-access gate is tied to VSS instead of
   its read word line, as if opened in the layout: the bit always reads 0. Not part of the design. #}
{% from "periphery.spice.j2" import inv, chain, precharge, sense, rc_wire, xfer_ctl with context %}
{% from "cell_netlist.j2" import cell_netlist with context %}
{% set open_gate = faults.get("read_gate_open") if faults else none %}
{% macro tap(prefix, k) %}{{ prefix }}{{ k if wires else 0 }}{% endmacro %}
{% macro line(prefix, w) %}{% if wires %}{{ rc_wire(prefix, w) }}{% endif %}{% endmacro %}
{% set new = twin == "twin_cell" %}
{{ cell_netlist(twin) }}
{{ chain("rwl_driver", blk.rwl_stages) }}
{{ chain("wwl_driver", blk.wwl_stages) }}
{% if new %}
{{ xfer_ctl(blk.xfer_ctl) }}
{% else %}
{{ chain("xfer_driver", blk.xfer_stages) }}
{% endif %}
{{ chain("wbl_driver", blk.wd_stages) }}
{{ precharge(blk.pre) }}
{{ sense(blk.sen) }}

.subckt nand2 A B Y VDD VSS
Xp1 Y A VDD VDD {{pfet}} w={{ blk.nand.wp }} l=0.15
Xp2 Y B VDD VDD {{pfet}} w={{ blk.nand.wp }} l=0.15
Xn1 Y A N1 VSS {{nfet}} w={{ blk.nand.wn }} l=0.15
Xn2 N1 B VSS VSS {{nfet}} w={{ blk.nand.wn }} l=0.15
.ends nand2

* write driver of one column: bitlines follow D while WE is high, both high while WE is low
.subckt write_driver D WE WBL WBLB VDD VSS
{{ inv("db", "D", "DB", blk.din_inv) }}
Xnt WE DB WBL_N VDD VSS nand2
Xnc WE D WBLB_N VDD VSS nand2
Xdt WBL_N WBL VDD VSS wbl_driver
Xdc WBLB_N WBLB VDD VSS wbl_driver
.ends write_driver

{% set F = ["A", "B"] %}
.subckt twin_rf PC TA2B TB2A
{%- for f in F %}{% for r in range(rows) %} RWL_{{f}}{{r}}{% endfor %}{% endfor %}
{%- for f in F %}{% for r in range(rows) %} WWL_{{f}}{{r}}{% endfor %}{% endfor %}
 WE_A WE_B
{%- for f in F %}{% for c in range(cols) %} DIN_{{f}}{{c}}{% endfor %}{% endfor %}
{%- for f in F %}{% for c in range(cols) %} DOUT_{{f}}{{c}}{% endfor %}{% endfor %}
 VDD VSS
{% if new %}
* ---- transfer control: the copy window of each direction (TA2B raises file B's rails, TB2A file A's)
Xpulse_a2b TA2B cb VDD VSS xfer_pulse
Xpulse_b2a TB2A ca VDD VSS xfer_pulse
{% endif %}
* ---- rows: word-line and transfer drivers and their lines
{% for r in range(rows) %}
{% for f in F %}
Xrwl{{f}}{{r}} RWL_{{f}}{{r}} rwl{{f}}{{r}}_0 VDD VSS rwl_driver
{{ line("rwl" ~ f ~ r ~ "_", blk.rwl) }}
Xwwl{{f}}{{r}} WWL_{{f}}{{r}} wwl{{f}}{{r}}_0 VDD VSS wwl_driver
{{ line("wwl" ~ f ~ r ~ "_", blk.wwl) }}
{% endfor %}
{% if new %}
Xrail_a{{r}} ca {{ tap("vssa" ~ r ~ "_", 0) }} VDD VSS rail_driver
{{ line("vssa" ~ r ~ "_", blk.rail) }}
Xrail_b{{r}} cb {{ tap("vssb" ~ r ~ "_", 0) }} VDD VSS rail_driver
{{ line("vssb" ~ r ~ "_", blk.rail) }}
Xt{{r}} {{ tap("vssa" ~ r ~ "_", 0) }} {{ tap("vssb" ~ r ~ "_", 0) }} {{ tap("t" ~ r ~ "_", 0) }} VDD VSS t_driver
{{ line("t" ~ r ~ "_", blk.tline) }}
{% else %}
Xta{{r}} TA2B ta{{r}}_0 VDD VSS xfer_driver
{{ line("ta" ~ r ~ "_", blk.xline) }}
Xtb{{r}} TB2A tb{{r}}_0 VDD VSS xfer_driver
{{ line("tb" ~ r ~ "_", blk.xline) }}
{% endif %}
{% endfor %}
* ---- columns: precharge, sense and write drivers at the bitlines' near end (tap rows)
{% for c in range(cols) %}
{% for f in F %}
{{ line("rbl" ~ f ~ c ~ "_", blk.rbl) }}
Xpre{{f}}{{c}} PC {{ tap("rbl" ~ f ~ c ~ "_", rows) }} VDD VSS precharge
Xsen{{f}}{{c}} {{ tap("rbl" ~ f ~ c ~ "_", rows) }} DOUT_{{f}}{{c}} VDD VSS sense
{{ line("wbl" ~ f ~ c ~ "_", blk.wbl) }}
{{ line("wblb" ~ f ~ c ~ "_", blk.wbl) }}
Xwd{{f}}{{c}} DIN_{{f}}{{c}} WE_{{f}} {{ tap("wbl" ~ f ~ c ~ "_", rows) }} {{ tap("wblb" ~ f ~ c ~ "_", rows) }} VDD VSS write_driver
{% endfor %}
{% endfor %}
* ---- the array: cell (r, c) at tap c+1 of its row's lines and tap r+1 of its column's bitlines
{% for r in range(rows) %}
{% for c in range(cols) %}
{% set p = {} %}
{% for f in F %}
{% set rwl = "VSS" if open_gate and open_gate[0] == r and open_gate[1] == c and open_gate[2] | upper == f else tap("rwl" ~ f ~ r ~ "_", c + 1) %}
{% set _ = p.update({f: [tap("wbl" ~ f ~ c ~ "_", r + 1), tap("wblb" ~ f ~ c ~ "_", r + 1), tap("rbl" ~ f ~ c ~ "_", r + 1), tap("wwl" ~ f ~ r ~ "_", c + 1), rwl] | join(" ")}) %}
{% endfor %}
{% if new %}
Xc{{r}}_{{c}} {{ p.A }} {{ p.B }} {{ tap("t" ~ r ~ "_", c + 1) }} {{ tap("vssa" ~ r ~ "_", c + 1) }} {{ tap("vssb" ~ r ~ "_", c + 1) }} VDD VSS twin_cell
{% else %}
Xc{{r}}_{{c}} {{ p.A }} {{ p.B }} {{ tap("ta" ~ r ~ "_", c + 1) }} {{ tap("tb" ~ r ~ "_", c + 1) }} VDD VSS twin6_cell
{% endif %}
{% endfor %}
{% endfor %}
.ends twin_rf
