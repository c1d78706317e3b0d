{# Junction geometry of one device, from the cell's layout view (cells/<cell>_layout.yaml: Magic's ad/as in
   um2, pd/ps in um, of the device as drawn at width g.w).
   junction(g, w): the parameters for the device rendered at width w. At the drawn width, the measured values.
   At another width (a sweep, a planted missize) the diffusion keeps its drawn length: area scales with w,
   and so does the perimeter less its two length-wise edges (2 ad / g.w), the rest of it being width-wise. #}
{% macro junction(g, w) -%}
{%- set k = w / g.w -%}
{%- set ld, ls = 2 * g.ad / g.w, 2 * g["as"] / g.w -%}
ad={{ "%.6g" | format(g.ad * k) }} as={{ "%.6g" | format(g["as"] * k) }} pd={{ "%.6g" | format(ld + (g.pd - ld) * k) }} ps={{ "%.6g" | format(ls + (g.ps - ls) * k) }}
{%- endmacro %}
