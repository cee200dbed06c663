* drive: one buffer per quadrature path, AC coupling to each core gate, and the gate bias
* Rendered by ottprim from templates/drive.spice.j2 with the sizes of ottprim/blocks/quadrupler.py.
* Each buffer output feeds one top-pair gate and one doubler gate, each through its own capacitor array.
* The replica resistor above the bias mirror's input sets ibias, which follows the mirror's
* gate-source voltage and not VDD. A unity-gain amplifier copies ibias onto gbias, which holds
* the eight gate bias resistors, so that the gates' rectified current returns through a low
* impedance and never reaches the mirror's input.
.subckt drive ip in qp qn tap tan tbp tbn dap dan dbp dbn ibias iref tail_i tail_q vdd vss
Xpair_i ip in i_n i_p tail_i vss {{ pair_i }}
Xload_i_p vdd i_p vss {{ load }}
Xload_i_n vdd i_n vss {{ load }}
Xpair_q qp qn q_n q_p tail_q vss {{ pair_q }}
Xload_q_p vdd q_p vss {{ load }}
Xload_q_n vdd q_n vss {{ load }}
{%- for output, gates in (("i_p", ("dap", "tbp")), ("i_n", ("dan", "tbn")), ("q_p", ("dbp", "tap")), ("q_n", ("dbn", "tan"))) %}
{%- for gate in gates %}
Xcoupling_{{ gate }}{% for _ in range(coupling_units) %} {{ gate }}{% endfor %} {{ output }} vss {{ coupling }}
{%- endfor %}
{%- endfor %}
{%- for gate in ("tap", "tan", "tbp", "tbn", "dap", "dan", "dbp", "dbn") %}
Xbias_{{ gate }} {{ gate }} gbias vss {{ bias_resistor }}
{%- endfor %}
Xbias_bypass{% for _ in range(bias_bypass_units) %} gbias{% endfor %} vss vss {{ bias_bypass }}
Xreplica ibias iref vss {{ replica }}
Xfollower_input ibias gbias follower_x gbias follower_tail vss {{ follower_input }}
Xfollower_load follower_x follower_x follower_x gbias vdd vdd {{ follower_load }}
Xfollower_tail follower_tail vss vss {{ follower_tail }}
.ends drive
