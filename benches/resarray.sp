* resarray: unit-to-unit ratio error of the res_array reference instance
* The reference instance is 8 res_high_po_1p41 units of 5 um in series, with
* a dummy at each end of the row. A DC current is forced from a to b and every
* unit's resistance is its own voltage drop, read at the inner junctions n1 to
* n7, over the current that leaves b. The ratio error is the worst deviation
* of any unit from the mean unit. The current is drawn from the supply, as
* the mirror leg that feeds a chain of units in the quadrupler draws it; 100 uA
* keeps a below 1.4 V at every corner, so the source never needs more than vdd.

.param iforce=100u

Xdut a b 0 res_array

Vdd supply 0 dc {vdd}
Iforce supply a dc {iforce}
Vsense b 0 dc 0

.control
op

* Read the voltage at both ends and at every inner junction
set taps = ( a xdut.n1 xdut.n2 xdut.n3 xdut.n4 xdut.n5 xdut.n6 xdut.n7 b )
let node = vector(9)
let index = 0
foreach tap $taps
  let node[index] = v($tap)
  let index = index + 1
end

* Turn the drops into unit resistances
let unit = (node[0,7] - node[1,8]) / i(vsense)
let unit_ohm = mean(unit)
let ratio_error_pct = vecmax(abs(unit - unit_ohm)) / unit_ohm * 100
print unit
echo "ratio_error_pct = $&ratio_error_pct"
echo "unit_ohm = $&unit_ohm"
.endc
.end
