* lattice: quadrature of the network alone at f0, at the buffer inputs
* An ideal differential source of 50 MHz about 1.2 V drives inp/inn, and the
* network drives the real buffers, which drive the core. The phase is that of Q
* against I less 90 degrees, the balance that of |Q| over |I|.

Xdut inp inn ip in qp qn 0 qaf
Xdrive ip in qp qn tap tan tbp tbn dap dan dbp dbn ibias iref tail_i tail_q vdd 0 drive
Xcore tap tan tbp tbn dap dan dbp dbn outp outn iref tail_i tail_q vdd 0 quadrupler_core

Vdd vdd 0 dc {vdd}
Iref vdd ibias dc 10u
Vinp inp 0 dc 1.2 ac 0.5
Vinn inn 0 dc 1.2 ac 0.5 180

.control
op
ac lin 1 50e6 50e6
let phase_i = v(ip) - v(in)
let phase_q = v(qp) - v(qn)
let lattice_phase_deg = 180 / pi * cph(phase_q / phase_i) - 90
let lattice_balance_db = 20 * log10(mag(phase_q) / mag(phase_i))
let lattice_gain = mag(phase_i)
echo "lattice_phase_deg = $&lattice_phase_deg"
echo "lattice_balance_db = $&lattice_balance_db"
echo "lattice_gain = $&lattice_gain"
.endc
.end
