* qaf: quadrature all-pass network, two first-order lattice sections per path
* Rendered by ottprim from templates/qaf.spice.j2
* A section takes (a+, a-) to (b+, b-): a resistor from a+ to b+ and a capacitor
* from a- to b+, and the mirror pair into b-. Every capacitor has its bottom
* plate on the section's input and all its top plates on the output.
* The Q path lags the I path by 90 degrees at its b+ output, so qp is taken
* from the Q path's b- output and Q+ leads I+.
.subckt qaf inp inn ip in qp qn vss
{%- for section in sections %}
* section {{ section.name }}: {{ section.inputs | join(", ") }} to {{ section.outputs | join(", ") }}
{%- for element in section.elements %}
X{{ element.name }} {{ element.nets | join(" ") }} {{ element.name }}
{%- endfor %}
{%- endfor %}
.ends qaf
