* {{ name }}: common-centroid pfet_01v8_lvt pair, {{ units }} units of two {{ w }} um by {{ l }} um fingers per device
* Rendered by ottprim from templates/pfet_pair.spice.j2. The SPICE w is the total of both fingers.
* The n-well and the dummies are tied to vdd in the layout; the dummies are left out here.
.subckt {{ name }} ga gb da db s vdd
{%- for index in range(units) %}
XA{{ index }} da ga s vdd sky130_fd_pr__pfet_01v8_lvt w={{ 2 * w }} l={{ l }} nf=2
XB{{ index }} db gb s vdd sky130_fd_pr__pfet_01v8_lvt w={{ 2 * w }} l={{ l }} nf=2
{%- endfor %}
.ends {{ name }}
