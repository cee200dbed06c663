* {{ name }}: low-voltage cascode nfet mirror, 1 to {{ ratio }}{% if outputs %} in legs of {{ outputs | join(", ") }}{% endif %}, {{ iref_ua }} uA in
{%- if fingers == 2 %}
* Rendered by ottprim from templates/mirror.spice.j2. Units are two {{ w }} um by {{ l }} um
* fingers; the SPICE w, areas and perimeters are totals over both. The bias resistor holds the mirror
{%- else %}
* Rendered by ottprim from templates/mirror.spice.j2. Units are one {{ w }} um by {{ l }} um
* finger each. The bias resistor holds the mirror
{%- endif %}
* devices at {{ shift_v }} V of drain voltage below the cascodes' gate. Dummies are left out.
{%- if outputs %}
* Leg k runs from its own node qk between mirror device and cascode to its own port outk.
.subckt {{ name }} iref {% for count in outputs %}out{{ loop.index }} {% endfor %}vss
{%- else %}
.subckt {{ name }} iref out vss
{%- endif %}
XR iref y vss sky130_fd_pr__res_xhigh_po_0p35 l={{ resistor_l }}
XM1 p y vss vss sky130_fd_pr__nfet_01v8 w={{ fingers * w }} l={{ l }} nf={{ fingers }} ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
XM3 y iref p vss sky130_fd_pr__nfet_01v8 w={{ fingers * w }} l={{ l }} nf={{ fingers }} ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
{%- if outputs %}
{%- for count in outputs %}
{%- set leg = loop.index %}
{%- for index in range(count) %}
XM2_{{ leg }}_{{ index }} q{{ leg }} y vss vss sky130_fd_pr__nfet_01v8 w={{ fingers * w }} l={{ l }} nf={{ fingers }} ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
XM4_{{ leg }}_{{ index }} out{{ leg }} iref q{{ leg }} vss sky130_fd_pr__nfet_01v8 w={{ fingers * w }} l={{ l }} nf={{ fingers }} ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
{%- endfor %}
{%- endfor %}
{%- else %}
{%- for index in range(ratio) %}
XM2_{{ index }} q y vss vss sky130_fd_pr__nfet_01v8 w={{ fingers * w }} l={{ l }} nf={{ fingers }} ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
XM4_{{ index }} out iref q vss sky130_fd_pr__nfet_01v8 w={{ fingers * w }} l={{ l }} nf={{ fingers }} ad={{ junctions.drain_area }} as={{ junctions.source_area }} pd={{ junctions.drain_perimeter }} ps={{ junctions.source_perimeter }}
{%- endfor %}
{%- endif %}
.ends {{ name }}
