* buffers: match of the I and Q buffers, gain and phase at f0 from the same input
* Both buffers get the same small differential signal at 50 MHz about 1.2 V, and
* each drives its own core gates through the coupling capacitors, with the core's
* bias mirror as their tails. I is the mean of the doubler gates of half A and the
* top gates of half B, Q the mean of the top gates of half A and the doubler gates
* of half B, as in the hrr bench.

Xdut ip in qp qn tap tan tbp tbn dap dan dbp dbn ibias iref tail_i tail_q vdd 0 drive
Xcore tap tan tbp tbn dap dan dbp dbn outp outn iref tail_i tail_q vdd 0 quadrupler_core

Vdd vdd 0 dc {vdd}
Iref vdd ibias dc 10u
Vip ip 0 dc 1.2 ac 0.5
Vin in 0 dc 1.2 ac 0.5 180
Vqp qp 0 dc 1.2 ac 0.5
Vqn qn 0 dc 1.2 ac 0.5 180

.control
op
ac lin 1 50e6 50e6
let phase_i = ((v(dap) - v(dan)) + (v(tbp) - v(tbn))) / 2
let phase_q = ((v(tap) - v(tan)) + (v(dbp) - v(dbn))) / 2
let gain_mismatch_db = 20 * log10(mag(phase_q) / mag(phase_i))
let phase_mismatch_deg = 180 / pi * cph(phase_q / phase_i)
let buffer_gain = mag(phase_i)
echo "gain_mismatch_db = $&gain_mismatch_db"
echo "phase_mismatch_deg = $&phase_mismatch_deg"
echo "buffer_gain = $&buffer_gain"
.endc
.end
