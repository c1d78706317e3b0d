{# The device under test, shared by the benches.

   cell_netlist(cell): the subckt definition of "cell8t", "cell6t_p3", "twin_cell" or "twin6_cell" (the
   six-device twin the block layout is still drawn on): the schematic template, or, when the job params
   carry extracted={"cell8t": path, "twin6_cell": path}, an .include of the extracted netlist (same subckt
   name and pins).
   dut(block, inst): one instance wired as a bench sees it: the block's ports on nodes
   wbl wblb rbl wwl rwl (each + sfx), supply on vdd (+ sfx). For twin_a / twin_b (the twin cell) the other
   half idles (word lines off, bitlines at vdd), T is low and both core ground rails are at 0 V, as the
   transfer control holds them outside a copy; twin_a_copy / twin_b_copy: that half as the source of a copy
   into the other (T on, the other half's rail at VDD); twin_a_bwrite / twin_b_awrite: that half while the
   other half's cell is written (its write word line on, its bitlines driven to write a 0, T off);
   twin6_a / twin6_b: the halves of the six-device twin (both transfer enables low).
   node(block, inst, n): hierarchical name of internal node n ("q" / "qb") of the block's storage core;
   other(...): the same node in the idle half of a twin cell.

   Usage:  {% from "cell_netlist.j2" import cell_netlist, dut, node with context %}
           {{ cell_netlist("cell8t") }}
           {{ dut("cell8t", "c") }}          ... Vq {{ node("cell8t", "c", "q") }} 0 ... #}
{% macro cell_netlist(cell) %}
{% if extracted is defined %}
.include {{ extracted[cell] }}
{% else %}
{% include cell ~ ".spice.j2" %}
{% endif %}
{% if cell == "cell10t" %}
{# the 10T column's virtual-supply switch stays transistor-level schematic beside an extracted cell #}
{% include "vvdd_switch.spice.j2" %}
{% endif %}
{% endmacro %}

{% macro subckt_of(block) %}{{ "cell10t" if block.startswith("cell10t") else block if block in ("cell8t", "cell6t_p3") else "twin6_cell" if block.startswith("twin6") else "twin_cell" }}{% endmacro %}

{% macro sfxd(net, sfx) %}{{ net if net == "0" else net ~ sfx }}{% endmacro %}

{% macro dut(block, inst, sfx="") %}
{% set p = "wbl%s wblb%s rbl%s wwl%s rwl%s" | format(sfx, sfx, sfx, sfx, sfx) %}
{% set idle = "vdd%s vdd%s vdd%s 0 0" | format(sfx, sfx, sfx) %}
{% if block == "cell8t" %}
X{{inst}} {{p}} vdd{{sfx}} 0 cell8t
{% elif block == "cell6t_p3" %}
{# both word lines on the bench's wwl: off = hold, on with bitlines driven = write, on with bitlines at
   VDD = both read ports at once (the read butterfly); rbl and rwl stay unconnected #}
X{{inst}} wbl{{sfx}} wblb{{sfx}} wwl{{sfx}} wwl{{sfx}} vdd{{sfx}} 0 cell6t_p3
{% elif block.startswith("cell10t") %}
{# 10T with its column's switch (wa: write assist). cell10t: a written cell, WWL = WCOL = wwl, assist fires
   with the write; _noassist: assist never fires; _rowmate: same row, other column (WWL = wwl, WCOL and
   assist off); _colmate: same column, other row, while the column is written (WWL off, WCOL and assist
   on: VVDD collapsed, WBLB driven low) #}
{% set v = "vvdd" ~ inst ~ sfx %}
{% set wa, wwl, wcol, wblb = {"cell10t": ("wwl", "wwl", "wwl", "wblb"),
                              "cell10t_noassist": ("0", "wwl", "wwl", "wblb"),
                              "cell10t_rowmate": ("0", "wwl", "0", "wblb"),
                              "cell10t_colmate": ("vdd", "0", "vdd", "0")}[block] %}
X{{inst}}sw {{ sfxd(wa, sfx) }} {{v}} vdd{{sfx}} 0 vvdd_switch
X{{inst}} wbl{{sfx}} {{ sfxd(wblb, sfx) }} rbl{{sfx}} {{ sfxd(wwl, sfx) }} {{ sfxd(wcol, sfx) }} rwl{{sfx}} {{v}} vdd{{sfx}} 0 cell10t
{% elif block == "twin_a" %}
X{{inst}} {{p}} {{idle}} 0 0 0 vdd{{sfx}} 0 twin_cell
{% elif block == "twin_b" %}
X{{inst}} {{idle}} {{p}} 0 0 0 vdd{{sfx}} 0 twin_cell
{% elif block == "twin_a_copy" %}
{# file A is the source of a copy A->B: T on, B's core ground rail raised to VDD, B's ports idle #}
X{{inst}} {{p}} {{idle}} vdd{{sfx}} 0 vdd{{sfx}} vdd{{sfx}} 0 twin_cell
{% elif block == "twin_b_copy" %}
X{{inst}} {{idle}} {{p}} vdd{{sfx}} vdd{{sfx}} 0 vdd{{sfx}} 0 twin_cell
{% elif block == "twin_a_bwrite" %}
{# file A while file B's cell is written to 0: B's write word line on, WBL_B low, WBLB_B high; T off #}
X{{inst}} {{p}} 0 vdd{{sfx}} vdd{{sfx}} vdd{{sfx}} 0 0 0 0 vdd{{sfx}} 0 twin_cell
{% elif block == "twin_b_awrite" %}
X{{inst}} 0 vdd{{sfx}} vdd{{sfx}} vdd{{sfx}} 0 {{p}} 0 0 0 vdd{{sfx}} 0 twin_cell
{% elif block == "twin6_a" %}
X{{inst}} {{p}} {{idle}} 0 0 vdd{{sfx}} 0 twin6_cell
{% elif block == "twin6_b" %}
X{{inst}} {{idle}} {{p}} 0 0 vdd{{sfx}} 0 twin6_cell
{% else %}
{{ raise_unknown_block[block] }}
{% endif %}
{% endmacro %}

{# the half of the twin each twin block tests #}
{% set HALF = {"twin_a": "a", "twin_b": "b", "twin6_a": "a", "twin6_b": "b", "twin_a_copy": "a", "twin_b_copy": "b",
               "twin_a_bwrite": "a", "twin_b_awrite": "b"} %}
{% macro node(block, inst, n) %}x{{inst}}.{{n}}{{ "_" ~ HALF[block] if block in HALF else "" }}{% endmacro %}
{% macro other(block, inst, n) %}x{{inst}}.{{n}}_{{ {"a": "b", "b": "a"}[HALF[block]] }}{% endmacro %}
