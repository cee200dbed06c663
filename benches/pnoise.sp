* pnoise: phase noise at the output against the input, with a phase-jittered source
* Each leg of inp/inn is a 300 mV peak sine about 1.2 V at 50 MHz whose phase is white
* noise of 10 mrad rms from trnoise, a new value every 10 ns. After 400 ns of settling,
* 2.4 us of data give 0.42 MHz lines. benches/pnoise_post.py takes the phase of the input
* at f0 and of the output at 4f0, period by period, and compares their power from 1 to
* 10 MHz offset; an ideal quadrupler gives 20 log10(4) = 12.04 dB.

.param f0=50e6 vcm=1.2 amp=0.3 iref=10u ramp=40n tstop=2800n
.csparam tstop={tstop}

Xdut inp inn outp outn ibias vdd 0 quadrupler

Vdd vdd 0 dc {vdd}
Iref vdd ibias dc {iref}

* Phase noise in radians, and the source that carries it
Vphase phase 0 dc 0 trnoise(10m 10n 0 0)
Venvelope envelope 0 pwl(0 0 {ramp} {amp})
Bsource_p inp 0 V = {vcm} + v(envelope)*sin(2*pi*f0*time + v(phase))
Bsource_n inn 0 V = {vcm} - v(envelope)*sin(2*pi*f0*time + v(phase))

.control
set wr_singlescale
set wr_vecnames
tran 25p $&tstop 0 100p
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata pnoise.txt vin vout
.endc
.end
