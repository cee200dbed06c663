* {{ name }}: p-tap guard ring, a lone substrate contact
* Rendered by ottprim from templates/ptap_ring.spice.j2
.subckt {{ name }} vss
.ends {{ name }}
