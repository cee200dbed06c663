* The clean netlist with a net missing from dan's line to ground.
.subckt quadrupler inp inn outp outn ibias vdd vss
X0 outp tap xcore_s_a vss sky130_fd_pr__nfet_01v8 w=30 l=0.3
X1 tap xdrive_q_p sky130_fd_pr__cap_mim_m3_1 l=19.2 w=19.2
C0 tap vss 3e-14
C1 tan vss 31f
C2 tap tan 1.5f
C3 tap xdrive_q_p 5f
C4 tap xdrive_q_p 0.5f
C5 tan xdrive_q_n 0.0055p
C6 tbp vss 40f
C7 tbn vss 41f
C8 dap vss 4.5e-14
C9 dan 45f
C10 dap dan 2f
C11 dbp vss 20f
C12 dbn vss 20f
C13 dbp vdd 1f
C14 dbn vdd 1f
C15 xdrive_i_p vss 55f
C16 xdrive_i_n vss 55f
C17 xdrive_i_p xdrive_i_n 3f
C18 xdrive_q_p vss 50f
C19 xdrive_q_n vss 50f
C20 outp vss 100f
C21 outn vss 10f
C22 outp outn 5f
C23 xcore_d_a vss 0.2p
C24 xcore_d_b
+ vss 0.2p
C25 xcore_d_a xcore_d_b 10f
.ends quadrupler
