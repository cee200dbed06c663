* mirror: copy error of the reference mirror, output from 0.35 V to 1.2 V
* An ideal 10 uA source from the supply feeds iref, and an ideal voltage
* source sweeps the output. The copy error is the worst deviation of the
* output current from 20 times the reference, in percent.

.param iref=10u ratio=20

Xdut iref out 0 mirror

Vdd vdd 0 dc {vdd}
Iref vdd iref dc {iref}
Vout out 0 dc 0.8

.control
* Sweep the output across its range
dc Vout 0.35 1.2 0.005
let iout = -i(vout)
let error = abs(iout / (20 * 10u) - 1) * 100
meas dc worst max error
let low_ua = iout[0] * 1e6
let high_ua = iout[length(iout) - 1] * 1e6
echo "copy_error_pct = $&worst"
echo "iout_035_ua = $&low_ua"
echo "iout_120_ua = $&high_ua"
.endc
.end
