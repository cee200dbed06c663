{%- set model = "sky130_fd_pr__res_high_po_" ~ ("%.2f" | format(w)).replace(".", "p") -%}
* {{ name }}: row of {{ units }} {{ model }} units of {{ l }} um, joined in {{ connection }}
* Rendered by ottprim from templates/res_array.spice.j2
* Each width has its own model with a fixed w, so only l is given.
* The dummy at each end of the row is tied to vss in the layout and left out here.
.subckt {{ name }} a b vss
{%- for index in range(1, units + 1) %}
{%- if connection == "series" %}
{%- set left = "a" if index == 1 else "n" ~ (index - 1) %}
{%- set right = "b" if index == units else "n" ~ index %}
{%- else %}
{%- set left, right = "a", "b" %}
{%- endif %}
XR{{ index }} {{ left }} {{ right }} vss {{ model }} l={{ l }}
{%- endfor %}
.ends {{ name }}
