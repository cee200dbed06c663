* caparray: unit-to-unit ratio error of the cap_array reference instance
* The reference instance is 4 cap_mim_m3_1 units of 10 um by 10 um in two
* rows, inside a ring of dummy units. Each unit's top plate has its own port,
* t1 to t4, and every bottom plate is on b. One top plate at a time gets 1 V
* of AC at 1 MHz while the other top plates, b and vss stay at AC ground, so
* the current into that port is the unit plus all the wiring of its top plate:
* C = |I| / (2 pi f V). The ratio error is the worst deviation of any unit
* from the mean unit. The top plates sit at vdd and b at 0 V; the kit's MIM
* has no voltage term, so the bias only sets the operating point.

Xdut t1 t2 t3 t4 b 0 cap_array

Vt1 t1 0 dc {vdd} ac 0
Vt2 t2 0 dc {vdd} ac 0
Vt3 t3 0 dc {vdd} ac 0
Vt4 t4 0 dc {vdd} ac 0
Vb b 0 dc 0

.control
* Drive one top plate at a time
set sources = ( vt1 vt2 vt3 vt4 )
let unit = vector(4)
let index = 0
foreach source $sources
  alter $source acmag = 1
  ac lin 1 1meg 1meg
  let femto = real(abs(i($source)) / (2 * pi * frequency)) * 1e15

  * Keep the result in the constant plot, which outlives each ac run
  set last = $curplot
  setplot const
  let unit[index] = {$last}.femto
  let index = index + 1
  alter $source acmag = 0
end

* Compare every unit with the mean unit
let unit_ff = mean(unit)
let ratio_error_pct = vecmax(abs(unit - unit_ff)) / unit_ff * 100
print unit
echo "ratio_error_pct = $&ratio_error_pct"
echo "unit_ff = $&unit_ff"
.endc
.end
