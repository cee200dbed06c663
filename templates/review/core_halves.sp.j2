* core_halves: the plan's two half circuits with ideal drive and ideal sinks
* A review probe, not a signed-off cell. Rendered by ottprim.analysis.review_probe.
.param a={{ amplitude }} f0=50e6 vcm=1.2 rl={{ load_ohm }}
Vdd vdd 0 {vdd}
Vip ip 0 sin({vcm} {a} {f0} 0 0 0)
Vin in 0 sin({vcm} {a} {f0} 0 0 180)
Vqp qp 0 sin({vcm} {a} {f0} 0 0 90)
Vqn qn 0 sin({vcm} {a} {f0} 0 0 270)
Rl vdd outp {rl}
{%- for half, top, doubler, sink in (("a", "q", "i", sink_a), ("b", "i", "q", sink_b)) %}
XT{{ half }}1 outp {{ top }}p s{{ half }} 0 sky130_fd_pr__nfet_01v8 w={{ top_w }} l=0.3 nf={{ top_w // 10 }}
XT{{ half }}2 outp {{ top }}n s{{ half }} 0 sky130_fd_pr__nfet_01v8 w={{ top_w }} l=0.3 nf={{ top_w // 10 }}
XD{{ half }}1 s{{ half }} {{ doubler }}p d{{ half }} 0 sky130_fd_pr__nfet_01v8 w={{ doubler_w }} l=0.3 nf={{ doubler_w // 10 }}
XD{{ half }}2 s{{ half }} {{ doubler }}n d{{ half }} 0 sky130_fd_pr__nfet_01v8 w={{ doubler_w }} l=0.3 nf={{ doubler_w // 10 }}
C{{ half }} d{{ half }} 0 5p
I{{ half }} d{{ half }} 0 {{ sink }}
{%- endfor %}
.ic v(da)=0.5 v(db)=0.5
.option method=gear
.control
tran 20p 1000n 600n 20p
linearize v(outp) v(da) v(db)
wrdata probe.txt v(outp) v(da) v(db)
.endc
.end
