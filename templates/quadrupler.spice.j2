* quadrupler: 50 MHz in, 200 MHz out, the quadrature network, the drive and the core
* Rendered by ottprim from templates/quadrupler.spice.j2.
.subckt quadrupler inp inn outp outn ibias vdd vss
Xqaf inp inn ip in qp qn vss qaf
Xdrive ip in qp qn tap tan tbp tbn dap dan dbp dbn ibias iref tail_i tail_q vdd vss drive
Xcore tap tan tbp tbn dap dan dbp dbn outp outn iref tail_i tail_q vdd vss quadrupler_core
.ends quadrupler
