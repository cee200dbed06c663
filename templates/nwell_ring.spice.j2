* {{ name }}: n-well guard ring, a lone well contact
* Rendered by ottprim from templates/nwell_ring.spice.j2
.subckt {{ name }} vdd
.ends {{ name }}
