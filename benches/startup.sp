* startup: the quadrupler's start-up and drift over 5 us at one input amplitude
* Each leg of inp/inn is a 100 mV peak sine about 1.2 V at 50 MHz, ramped up from zero over two
* periods at t = 0 and held for 5 us. A 10 uA ideal source from VDD feeds ibias.
* benches/startup_post.py takes the 4f0 and the supply current over windows of five periods, one
* period apart, and prints when the 4f0 enters 1 % of its settled value and how far it and the
* current drift from 1 us to the end, which shows any mode slower than the gates' coupling.

.param f0=50e6 vcm=1.2 iref=10u ramp=40n amp=0.1 tstop=5000n
.csparam tstop={tstop}

Xdut inp inn outp outn ibias vdd 0 quadrupler

Vdd vdd 0 dc {vdd}
Iref vdd ibias dc {iref}

Venvelope envelope 0 pwl(0 0 {ramp} {amp})
Bsource_p inp 0 V = {vcm} + v(envelope)*sin(2*pi*f0*time)
Bsource_n inn 0 V = {vcm} - v(envelope)*sin(2*pi*f0*time)

.control
set wr_singlescale
set wr_vecnames
tran 25p $&tstop 0 100p
linearize v(outp) v(outn) i(vdd)
let outp = v(outp)
let outn = v(outn)
let idd = -i(vdd)
wrdata startup.txt outp outn idd
.endc
.end
