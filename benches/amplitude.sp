* amplitude: the quadrupler's figures at 17 input amplitudes in one transient, for its dynamic range
* Each leg of inp/inn is a sine of A peak about 1.2 V at 50 MHz, with A stepping from 50 to
* 450 mV in steps of 25 mV. Drive and ramps are those of benches/hrr.sp. The first amplitude
* ramps up from zero over two periods and settles for 700 ns; each later step ramps over two
* periods and settles for 400 ns. Each segment then holds two windows of 5 whole periods, the
* later one ending at the next step and the earlier one 5 periods before it, and the post script
* reports the later one after the settling check of ottprim/analysis/settling.py. A 10 uA ideal
* source from VDD feeds ibias. benches/amplitude_post.py reads amplitude.txt and prints the
* figures per amplitude and where each binding row holds.

.param f0=50e6 vcm=1.2 iref=10u ramp=40n
.param a1=0.050 a2=0.075 a3=0.100 a4=0.125 a5=0.150 a6=0.175
.param a7=0.200 a8=0.225 a9=0.250 a10=0.275 a11=0.300 a12=0.325
.param a13=0.350 a14=0.375 a15=0.400 a16=0.425 a17=0.450
.param t1=960n t2=1620n t3=2280n t4=2940n t5=3600n t6=4260n t7=4920n t8=5580n
.param t9=6240n t10=6900n t11=7560n t12=8220n t13=8880n t14=9540n t15=10200n t16=10860n
.param tstop=11520n
.csparam a1={a1} a2={a2} a3={a3} a4={a4} a5={a5} a6={a6}
.csparam a7={a7} a8={a8} a9={a9} a10={a10} a11={a11} a12={a12}
.csparam a13={a13} a14={a14} a15={a15} a16={a16} a17={a17}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} t8={t8}
.csparam t9={t9} t10={t10} t11={t11} t12={t12} t13={t13} t14={t14} t15={t15} t16={t16}
.csparam tstop={tstop}

Xdut inp inn outp outn ibias vdd 0 quadrupler

Vdd vdd 0 dc {vdd}
Iref vdd ibias dc {iref}

* Ramp each amplitude step over two periods to keep the coupling network's charge balanced
Venvelope envelope 0 pwl(
+ 0 0 {ramp} {a1}
+ {t1} {a1} {t1 + ramp} {a2}
+ {t2} {a2} {t2 + ramp} {a3}
+ {t3} {a3} {t3 + ramp} {a4}
+ {t4} {a4} {t4 + ramp} {a5}
+ {t5} {a5} {t5 + ramp} {a6}
+ {t6} {a6} {t6 + ramp} {a7}
+ {t7} {a7} {t7 + ramp} {a8}
+ {t8} {a8} {t8 + ramp} {a9}
+ {t9} {a9} {t9 + ramp} {a10}
+ {t10} {a10} {t10 + ramp} {a11}
+ {t11} {a11} {t11 + ramp} {a12}
+ {t12} {a12} {t12 + ramp} {a13}
+ {t13} {a13} {t13 + ramp} {a14}
+ {t14} {a14} {t14 + ramp} {a15}
+ {t15} {a15} {t15 + ramp} {a16}
+ {t16} {a16} {t16 + ramp} {a17})
Bsource_p source_p 0 V = {vcm} + v(envelope)*sin(2*pi*f0*time)
Bsource_n source_n 0 V = {vcm} - v(envelope)*sin(2*pi*f0*time)
Vinp source_p inp dc 0
Vinn source_n inn dc 0

.control
set wr_singlescale
set wr_vecnames
tran 25p $&tstop 0 50p
linearize v(outp) v(outn) v(xdut.tap) v(xdut.tan) v(xdut.tbp) v(xdut.tbn) v(xdut.dap) v(xdut.dan) v(xdut.dbp) v(xdut.dbn) v(xdut.xcore.d_a) v(xdut.xcore.d_b) i(vdd) i(vinp)

* Name the columns as hrr.txt's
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

* Mark each segment with its target amplitude, which steps 10 ps before its ramp
let amp = a1
+ + (a2 - a1)*(time ge (t1 - 10p))
+ + (a3 - a2)*(time ge (t2 - 10p))
+ + (a4 - a3)*(time ge (t3 - 10p))
+ + (a5 - a4)*(time ge (t4 - 10p))
+ + (a6 - a5)*(time ge (t5 - 10p))
+ + (a7 - a6)*(time ge (t6 - 10p))
+ + (a8 - a7)*(time ge (t7 - 10p))
+ + (a9 - a8)*(time ge (t8 - 10p))
+ + (a10 - a9)*(time ge (t9 - 10p))
+ + (a11 - a10)*(time ge (t10 - 10p))
+ + (a12 - a11)*(time ge (t11 - 10p))
+ + (a13 - a12)*(time ge (t12 - 10p))
+ + (a14 - a13)*(time ge (t13 - 10p))
+ + (a15 - a14)*(time ge (t14 - 10p))
+ + (a16 - a15)*(time ge (t15 - 10p))
+ + (a17 - a16)*(time ge (t16 - 10p))
wrdata amplitude.txt outp outn tap tan tbp tbn dap dan dbp dbn da db idd iin amp
.endc
.end
