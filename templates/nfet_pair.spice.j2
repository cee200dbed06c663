* {{ name }}: common-centroid nfet_01v8 pair, {{ units }} units of two {{ w }} um by {{ l }} um fingers per device
* Rendered by ottprim from templates/nfet_pair.spice.j2. The SPICE w, areas and perimeters
* are totals over both fingers.
* The dummies are tied to vss in the layout and left out here.
.subckt {{ name }} ga gb da db s vss
{%- for index in range(units) %}
XA{{ index }} da ga s vss sky130_fd_pr__nfet_01v8 w={{ 2 * w }} l={{ l }} nf=2 ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
XB{{ index }} db gb s vss sky130_fd_pr__nfet_01v8 w={{ 2 * w }} l={{ l }} nf=2 ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
{%- endfor %}
.ends {{ name }}
