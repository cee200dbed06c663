{%- set model = "sky130_fd_pr__pnp_05v5_W" ~ ("%.2f" | format(w)).replace(".", "p") ~ "L" ~ ("%.2f" | format(l)).replace(".", "p") -%}
* {{ name }}: 1:8 common-centroid array of {{ model }}, the single unit in the middle of eight
* Rendered by ottprim from templates/pnp_array.spice.j2
* Each unit is its own instance, so the kit draws its mismatch apart.
* The collector of every unit is the substrate, port vss.
.subckt {{ name }} e1 e8 b vss
XQ1 vss b e1 {{ model }}
{%- for index in range(1, 9) %}
XQ8_{{ index }} vss b e8 {{ model }}
{%- endfor %}
.ends {{ name }}
