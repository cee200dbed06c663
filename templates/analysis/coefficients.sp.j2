* coefficients: drain current of one nfet_01v8 around its bias, for the power-series fit
* Rendered by ottprim.analysis.coefficients from templates/analysis/coefficients.sp.j2.
* The source is the reference; the gate, drain and body are swept about
* V_GS = {{ vgs }} V, V_DS = {{ vds }} V and V_BS = {{ vbs }} V.
Xdevice d g 0 b sky130_fd_pr__nfet_01v8 w={{ w }} l={{ l }} nf={{ nf }}
Vg g 0 dc {{ vgs }}
Vd d 0 dc {{ vds }}
Vb b 0 dc {{ vbs }}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
{%- for body in body_values %}

* Sweep the gate and drain at V_BS = {{ body }}
alter vb dc = {{ body }}
dc Vd {{ vds_low }} {{ vds_high }} {{ step }} Vg {{ vgs_low }} {{ vgs_high }} {{ step }}
let drain = -i(vd)
{%- if loop.first %}
wrdata sweep.txt v(g) v(d) v(b) drain
set appendwrite
{%- else %}
set wr_vecnames = 0
unset wr_vecnames
wrdata sweep.txt v(g) v(d) v(b) drain
{%- endif %}
{%- endfor %}
.endc
.end
