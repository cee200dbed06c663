* half_circuit: one half of the quadrupler core, {{ "with its doubler" if tail == "doubler" else "with the doubler's Norton equivalent" }}
* Rendered by ottprim.analysis.hand_model from templates/analysis/half_circuit.sp.j2.
* An analysis fixture with ideal sources, never a signed-off cell. The top pair
* takes the Q phases (90 and 270 degrees) and the tail node s feeds node d,
* which a {{ bypass_pf }} pF capacitor bypasses and an ideal {{ (sink * 1e6) | round(3) }} uA sink holds.
.param vcm=1.2 a={{ amplitude }} f0={{ f0 }} flo={{ flo }}
Vdd vdd 0 dc {vdd}
Rl vdd out {{ load_ohm }}
* Drive the gates, cos(w t + p) written as a sine at p + 90 degrees
Vqp qp 0 dc {vcm} sin({vcm} {a} {f0} 0 0 180)
Vqn qn 0 dc {vcm} sin({vcm} {a} {f0} 0 0 0)
XT1 out qp s 0 sky130_fd_pr__nfet_01v8 w={{ top.w }} l={{ top.l }} nf={{ top.nf }}
XT2 out qn s 0 sky130_fd_pr__nfet_01v8 w={{ top.w }} l={{ top.l }} nf={{ top.nf }}
{%- if tail == "doubler" %}
Vip ip 0 dc {vcm} sin({vcm} {a} {f0} 0 0 90)
Vin in 0 dc {vcm} sin({vcm} {a} {f0} 0 0 270)
XD1 s ip d 0 sky130_fd_pr__nfet_01v8 w={{ doubler.w }} l={{ doubler.l }} nf={{ doubler.nf }}
XD2 s in d 0 sky130_fd_pr__nfet_01v8 w={{ doubler.w }} l={{ doubler.l }} nf={{ doubler.nf }}
{%- else %}
* Norton tail: the doubler's triode conductance and an ideal injection at 2f0
Rtriode s d {{ triode_ohm }}
Iinject s d dc 0 sin(0 {{ injection }} {flo} 0 0 {{ injection_phase + 90 }})
{%- endif %}
Cd d 0 {{ bypass_pf }}p
Isink d 0 dc {{ sink }}
{%- if analysis == "op" %}
.control
op
echo "v_s = $&v(s)"
echo "v_d = $&v(d)"
echo "v_out = $&v(out)"
.endc
{%- else %}
.ic v(d)={{ d_start }}
.option method=gear
.control
tran {{ step }} {{ stop }} {{ start }} {{ step }}
linearize v(out)
wrdata wave.txt v(out)
.endc
{%- endif %}
.end
