* {{ name }}: {{ units }} sky130_fd_pr__cap_mim_m3_1 units of {{ w }} um by {{ l }} um in {{ rows }} row{{ "s" if rows > 1 else "" }}, each top plate its own port
* Rendered by ottprim from templates/cap_array.spice.j2
* The kit's subcircuit takes the top plate first, then the bottom plate.
{%- if dummies %}
* The dummy ring has both plates tied to b in the layout and is left out here;
* vss is the p-tap ring under the array and holds no device.
{%- else %}
* The array has no dummy units; vss is the p-tap ring around it and holds no device.
{%- endif %}
.subckt {{ name }}{% for index in range(1, units + 1) %} t{{ index }}{% endfor %} b vss
{%- for index in range(1, units + 1) %}
XC{{ index }} t{{ index }} b sky130_fd_pr__cap_mim_m3_1 w={{ w }} l={{ l }}
{%- endfor %}
.ends {{ name }}
