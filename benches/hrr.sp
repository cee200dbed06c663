* hrr: harmonics of the quadrupler's output at four input amplitudes in one transient
* Each leg of inp/inn is a sine of A peak about 1.2 V at 50 MHz, with A stepping through
* 100, 200, 300 and 400 mV. The first amplitude ramps up from zero over two periods and each
* later step ramps over two periods. Each segment holds its settling time w1 to w4, then two
* windows of 4 whole periods whose starts lie 5 periods apart, the later one ending at the next
* step; the post script reports the later window after the settling check of
* ottprim/analysis/settling.py.
* The settling times are the longest that the check asked for over the extracted block's five
* corners and 40 mismatch samples at tt and at ss_hot_rclow, plus 60 ns or more;
* doc/quadrupler.md gives the runs. A 10 uA ideal source from VDD feeds ibias.
* benches/hrr_post.py reads hrr.txt and prints the figures per amplitude. The deck writes the
* simulator's own time points, at most 200 ps apart, and the post script moves them onto a
* 25 ps grid by cubic spline. A step that divides the period keeps the integration error on the
* harmonics of f0; at 150 ps an HRR of 40 dBc at f0 moved by 3 dB. doc/quadrupler.md, section
* Settling, compares 200 ps with 50 ps.

* Newton's default relative tolerance of 1e-3 left the gates' mean levels 5 mV off and twin gates
* up to 0.12 mV apart in a nominal run, which moved an HRR of 35 dBc by 0.6 dB and let it jump
* within a window; at 1e-4 twin gates stay within 6 uV
.option reltol=1e-4

* Newton's default absolute voltage tolerance of 1 uV moved the 4f0 by up to 1.2 % and the HRR at
* 2f0 by up to 3.8 dB from a 50 ps run at 0.01 uV, by amounts that changed with the step; at 0.1 uV
* a 200 ps run reads within 0.4 % and 0.12 dB of it at no measurable cost. Trapezoidal integration
* with ngspice's charge and truncation tolerances keeps every step at the largest step, so the
* integration error falls on the harmonics of f0. A charge tolerance of 1e-16 C shortened steps
* unevenly and moved an HRR at f0 by 0.7 dB between windows; gear and xmu=0.45 read the 4f0 2.3
* to 3.0 % low. doc/quadrupler.md, section Settling, gives the runs.
.option vntol=1e-7 method=trap chgtol=1e-14 trtol=7

.param f0=50e6 vcm=1.2 iref=10u ramp=40n
.param a1=0.1 a2=0.2 a3=0.3 a4=0.4
.param w1=440n w2=340n w3=280n w4=260n pair=180n
.param t1={w1 + pair} t2={t1 + w2 + pair} t3={t2 + w3 + pair} tstop={t3 + w4 + pair}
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
tran 25p $&tstop 0 200p

* Name the columns and mark each segment with its target amplitude
let outp = v(outp)
let outn = v(outn)
let tap = v(xdut.tap)
let tan = v(xdut.tan)
let tbp = v(xdut.tbp)
let tbn = v(xdut.tbn)
let dap = v(xdut.dap)
let dan = v(xdut.dan)
let dbp = v(xdut.dbp)
let dbn = v(xdut.dbn)
let da = v(xdut.xcore.d_a)
let db = v(xdut.xcore.d_b)
let idd = -i(vdd)
let iin = i(vinp)
let amp = a1 + (a2 - a1)*(time ge (t1 - 10p)) + (a3 - a2)*(time ge (t2 - 10p)) + (a4 - a3)*(time ge (t3 - 10p))
wrdata hrr.txt outp outn tap tan tbp tbn dap dan dbp dbn da db idd iin amp

* Take ngspice's own Fourier analysis of the last period, a second method for the post script
set fourgridsize=1000
let outd = outp - outn
fourier 50e6 outd
.endc
.end
