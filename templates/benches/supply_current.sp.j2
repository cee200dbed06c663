* supply_current: the quadrupler's supply current by bias branch at four input amplitudes
* Rendered by `python3 -m ottprim.analysis.supply_current` from templates/benches/supply_current.sp.j2,
* with the bias mirror's legs from ottprim/blocks/quadrupler.py. This is a project command on the
* schematic twin, not a sign-off bench: it reads the branches by the device names of
* templates/mirror.spice.j2, which change after extraction.
* The drive is that of benches/hrr.sp: each leg of inp/inn is a sine of A peak about 1.2 V at 50 MHz,
* A steps through 100, 200, 300 and 400 mV with the same ramps and settling, and a 10 uA ideal source
* from VDD feeds ibias. total is the current out of VDD, the ibias source included. ibias_branch is the
* drain current of the mirror's input cascode XM3, which the ibias pin feeds through the replica
* resistor, and each leg is the sum over its cascodes XM4_<leg>_<index>. The generator takes the mean of
* each column over the last 5 whole periods before each step, as the hrr bench does.

.param f0=50e6 vcm=1.2 iref=10u ramp=40n
.param a1=0.1 a2=0.2 a3=0.3 a4=0.4
.param t1=700n t2=1000n t3=1300n tstop=1600n
.csparam a1={a1} a2={a2} a3={a3} a4={a4} t1={t1} t2={t2} t3={t3} tstop={tstop}

Xdut inp inn outp outn ibias vdd 0 quadrupler

Vdd vdd 0 dc {vdd}
Iref vdd ibias dc {iref}

* Ramp each amplitude step over two periods to keep the coupling network's charge balanced
Venvelope envelope 0 pwl(0 0 {ramp} {a1} {t1} {a1} {t1 + ramp} {a2} {t2} {a2} {t2 + ramp} {a3} {t3} {a3} {t3 + ramp} {a4})
Bsource_p source_p 0 V = {vcm} + v(envelope)*sin(2*pi*f0*time)
Bsource_n source_n 0 V = {vcm} - v(envelope)*sin(2*pi*f0*time)
Vinp source_p inp dc 0
Vinn source_n inn dc 0

.control
set wr_singlescale
set wr_vecnames

* Save only the supply and the mirror's cascodes, which keeps the run small
save i(vdd)
save {{ input }}
{%- for leg in legs %}
{%- for vector in leg.vectors %}
save {{ vector }}
{%- endfor %}
{%- endfor %}
tran 25p $&tstop 0 50p

* Sum the cascodes of each leg
let total = -i(vdd)
let ibias_branch = {{ input }}
{%- for leg in legs %}
let {{ leg.name }} = {{ "-" if leg.sign == "-" else "" }}{{ leg.vectors[0] }}
{%- for vector in leg.vectors[1:] %}
let {{ leg.name }} = {{ leg.name }} {{ leg.sign }} {{ vector }}
{%- endfor %}
{%- endfor %}

* Sample on the hrr bench's grid and mark each segment with its target amplitude
linearize {{ columns | join(" ") }}
let amp = a1 + (a2 - a1)*(time ge (t1 - 10p)) + (a3 - a2)*(time ge (t2 - 10p)) + (a4 - a3)*(time ge (t3 - 10p))
wrdata {{ data }} {{ columns | join(" ") }} amp
.endc
.end
