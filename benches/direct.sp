* direct: the core's 4f0 against direct generation at equal DC current
* A bench with ideal sources, never a signed-off cell. Two copies of the drive and the core
* share ideal quadrature sources about 1.2 V at the buffer inputs, each leg a sine of
* g*A peak, where g = 0.85 is the network's gain at f0, as in the phase_error bench; the
* network itself is left out because its extracted resistance makes two copies too slow for
* CI. In the second copy the doubler gates sit on the gate bias node ibias and the drive's
* doubler outputs are left open, so each doubler only sinks the DC current of its mirror
* leg, as the laser cut of the reference thesis (chapter 4) left it. Each copy has its own
* supply and reference current. The amplitude steps, windows, settling check, largest time
* step and spline grid are those of the hrr bench; the settling times are shorter, since the
* bench runs only at the five corners without mismatch. benches/direct_post.py prints both
* 4f0 and their ratio per amplitude.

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

.param f0=50e6 vcm=1.2 iref=10u ramp=40n gain=0.85
.param a1=0.1 a2=0.2 a3=0.3 a4=0.4
.param w1=420n w2=180n w3=180n w4=180n pair=180n
.param t1={w1 + pair} t2={t1 + w2 + pair} t3={t2 + w3 + pair} tstop={t3 + w4 + pair}
.csparam a1={a1} a2={a2} a3={a3} a4={a4} t1={t1} t2={t2} t3={t3} tstop={tstop}

* Normal copy
Xdrive_normal ip in qp qn tap_n tan_n tbp_n tbn_n dap_n dan_n dbp_n dbn_n ibias_n iref_n tail_i_n tail_q_n vdd_n 0 drive
Xcore_normal tap_n tan_n tbp_n tbn_n dap_n dan_n dbp_n dbn_n outp_n outn_n iref_n tail_i_n tail_q_n vdd_n 0 quadrupler_core
Vdd_normal vdd_n 0 dc {vdd}
Iref_normal vdd_n ibias_n dc {iref}

* Copy with the doubler signal path opened
Xdrive_direct ip in qp qn tap_d tan_d tbp_d tbn_d open_ap open_an open_bp open_bn ibias_d iref_d tail_i_d tail_q_d vdd_d 0 drive
Xcore_direct tap_d tan_d tbp_d tbn_d ibias_d ibias_d ibias_d ibias_d outp_d outn_d iref_d tail_i_d tail_q_d vdd_d 0 quadrupler_core
Vdd_direct vdd_d 0 dc {vdd}
Iref_direct vdd_d ibias_d dc {iref}

* Ramp each amplitude step over two periods to keep the coupling network's charge balanced
Venvelope envelope 0 pwl(0 0 {ramp} {a1} {t1} {a1} {t1 + ramp} {a2} {t2} {a2} {t2 + ramp} {a3} {t3} {a3} {t3 + ramp} {a4})
Bsource_ip ip 0 V = {vcm} + {gain}*v(envelope)*sin(2*pi*f0*time)
Bsource_in in 0 V = {vcm} - {gain}*v(envelope)*sin(2*pi*f0*time)
Bsource_qp qp 0 V = {vcm} + {gain}*v(envelope)*cos(2*pi*f0*time)
Bsource_qn qn 0 V = {vcm} - {gain}*v(envelope)*cos(2*pi*f0*time)

.control
set wr_singlescale
set wr_vecnames
tran 25p $&tstop 0 200p

* Name the columns and mark each segment with its target amplitude
let normal = v(outp_n) - v(outn_n)
let direct = v(outp_d) - v(outn_d)
let idd_normal = -i(vdd_normal)
let idd_direct = -i(vdd_direct)
let amp = a1 + (a2 - a1)*(time ge (t1 - 10p)) + (a3 - a2)*(time ge (t2 - 10p)) + (a4 - a3)*(time ge (t3 - 10p))
wrdata direct.txt normal direct idd_normal idd_direct amp
.endc
.end
