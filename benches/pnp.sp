* pnp: delta VBE of the pnp_array reference instance against (kT/q) ln 8
* The reference instance is a 1:8 common-centroid array of pnp_05v5 units of
* 3.4 um by 3.4 um. The same emitter current is forced into e1, the single
* unit, and into e8, the eight units together, so the single unit runs at eight
* times the current density of each of the eight, as in a PTAT core. Bases and
* collectors are grounded, which makes each side a diode-connected pnp.
* 2 uA per side sits near the current where the kit's model departs least from
* the ideal: below about 1 uA the falling current gain weighs in, above about
* 5 uA the single unit's high injection knee. The reverse Early voltage of 4.3 V
* in the kit's model alone leaves about 0.7 % of error at any current.
* The temperature is read back from the circuit through a behavioural source,
* since ngspice's control language can't read it directly.

.param ibias=2u

Xdut e1 e8 0 0 pnp_array

Vdd supply 0 dc {vdd}
Isingle supply e1 dc {ibias}
Igroup supply e8 dc {ibias}
Btemp celsius 0 v=temper

.control
op

* Compare with the thermal voltage at the circuit's temperature
let kelvin = v(celsius) + 273.15
let ideal = 1.380649e-23 * kelvin / 1.602176634e-19 * ln(8)
let delta = v(e1) - v(e8)
let dvbe_mv = delta * 1000
let ideal_mv = ideal * 1000
let dvbe_error_pct = abs(delta - ideal) / ideal * 100
echo "temperature_c = $&v(celsius)"
echo "dvbe_error_pct = $&dvbe_error_pct"
echo "dvbe_mv = $&dvbe_mv"
echo "ideal_mv = $&ideal_mv"
.endc
.end
