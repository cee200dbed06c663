* sinks: match of the bias mirror's legs, the two tail sinks and the two buffer tails
* The gates sit at 0 V, so the pairs carry nothing, and ideal sources hold both d
* nodes and both buffer tails at 0.45 V, the lowest d level at the hot corner. A
* 10 uA ideal source from VDD feeds the mirror's input. Each printed mismatch is
* the difference of two legs over their mean, in percent.

Xdut 0 0 0 0 0 0 0 0 outp outn iref tail_i tail_q vdd 0 quadrupler_core

Vdd vdd 0 dc {vdd}
Iref vdd iref dc 10u
Vsink_a xdut.d_a 0 dc 0.45
Vsink_b xdut.d_b 0 dc 0.45
Vtail_i tail_i 0 dc 0.45
Vtail_q tail_q 0 dc 0.45

.control
op
let sink_a = -i(vsink_a)
let sink_b = -i(vsink_b)
let tail_i = -i(vtail_i)
let tail_q = -i(vtail_q)
let sink_mismatch_pct = 200 * (sink_a - sink_b) / (sink_a + sink_b)
let tail_mismatch_pct = 200 * (tail_i - tail_q) / (tail_i + tail_q)
let sink_a_ua = sink_a * 1e6
let sink_b_ua = sink_b * 1e6
let tail_i_ua = tail_i * 1e6
let tail_q_ua = tail_q * 1e6
echo "sink_mismatch_pct = $&sink_mismatch_pct"
echo "tail_mismatch_pct = $&tail_mismatch_pct"
echo "sink_a_ua = $&sink_a_ua"
echo "sink_b_ua = $&sink_b_ua"
echo "tail_i_ua = $&tail_i_ua"
echo "tail_q_ua = $&tail_q_ua"
.endc
.end
