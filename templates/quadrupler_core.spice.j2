* quadrupler_core: two push-push half circuits on one load, the reference output and the bias mirror
* Rendered by ottprim from templates/quadrupler_core.spice.j2 with the sizes of ottprim/blocks/quadrupler.py.
* Half A has its top pair on Q and its doubler on I, half B the other way round.
* The bias mirror's legs sink the two tails, the two buffer tails of drive and the reference leg.
.subckt quadrupler_core tap tan tbp tbn dap dan dbp dbn outp outn iref tail_i tail_q vdd vss
Xtop_a tap tan outp outp s_a vss {{ top_pair_a }}
Xdoubler_a dap dan s_a s_a d_a vss {{ doubler_a }}
Xbypass_a{% for _ in range(bypass_units) %} d_a{% endfor %} vss vss {{ bypass }}
Xtop_b tbp tbn outp outp s_b vss {{ top_pair_b }}
Xdoubler_b dbp dbn s_b s_b d_b vss {{ doubler_b }}
Xbypass_b{% for _ in range(bypass_units) %} d_b{% endfor %} vss vss {{ bypass }}
Xload vdd outp vss {{ load }}
Xreference vdd outn vss {{ reference }}
Xbias iref d_a d_b tail_i tail_q outn vss {{ bias }}
.ends quadrupler_core
