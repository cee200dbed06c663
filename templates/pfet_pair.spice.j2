* {{ name }}: common-centroid pfet_01v8_lvt pair, {{ units }} units of two {{ w }} um by {{ l }} um fingers per device
* Rendered by ottprim from templates/pfet_pair.spice.j2. The SPICE w, areas and perimeters
* are totals over both fingers.
* The n-well and the dummies are tied to vdd in the layout; the dummies are left out here.
.subckt {{ name }} ga gb da db s vdd
{%- for index in range(units) %}
XA{{ index }} da ga s vdd sky130_fd_pr__pfet_01v8_lvt w={{ 2 * w }} l={{ l }} nf=2 ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
XB{{ index }} db gb s vdd sky130_fd_pr__pfet_01v8_lvt w={{ 2 * w }} l={{ l }} nf=2 ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
{%- endfor %}
.ends {{ name }}
