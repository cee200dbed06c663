* pair: input offset of the nfet_pair reference instance
* The gates sit at the quadrupler's 1.2 V input common mode, the drains at
* 1.3 V and the common source on an ideal 200 uA sink. The differential gate
* voltage is swept, and the offset is the voltage at which both drain
* currents are equal.

.param vcm=1.2 vdrain=1.3 itail=200u

Xdut ga gb da db s 0 nfet_pair

Vcm cm 0 dc {vcm}
Vdiff dif 0 dc 0
Ega ga cm dif 0 0.5
Egb gb cm dif 0 -0.5
Vda supply_a da dc 0
Vdb supply_b db dc 0
Vsa supply_a 0 dc {vdrain}
Vsb supply_b 0 dc {vdrain}
Itail s 0 dc {itail}

.control
* Sweep the differential input over plus and minus 12 mV
dc Vdiff -12m 12m 0.05m
let delta = i(vda) - i(vdb)
meas dc vos when delta=0
let vos_mv = vos * 1000
let id_ua = i(vda)[240] * 1e6
echo "vos_mv = $&vos_mv"
echo "id_ua = $&id_ua"
.endc
.end
