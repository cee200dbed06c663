* MOS cards of build/extracted/quadrupler.spice from `signoff extract signoff/quadrupler.toml quadrupler`
* at commit c806c2f, each finger one card as Magic writes it; every other card is left out
.subckt quadrupler inp inn outp outn ibias vdd vss
X4 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X5 outp tan xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X7 xcore_s_b dbp xcore_d_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=547.52002 ps=3.83806k w=30 l=0.3
X12 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X16 xcore_d_b dbp xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X17 xcore_d_a dan xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X21 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X22 xcore_xbias_y iref xcore_xbias_p vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X25 xcore_s_a tap outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X27 outp tbn xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X28 outp tbp xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X29 xcore_s_a tan outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X33 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X34 xcore_s_a dan xcore_d_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X37 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X38 xcore_s_b tbn outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X39 xcore_s_b tbp outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X40 outp tan xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X43 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=2
X47 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X49 tail_i in xdrive_i_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X52 xdrive_follower_tail ibias xdrive_follower_x vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X55 tail_i ip xdrive_i_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X64 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X72 xdrive_follower_tail ibias xdrive_follower_x vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X77 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X78 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X81 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X85 xdrive_follower_x ibias xdrive_follower_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X89 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X92 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X94 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X95 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X100 xdrive_follower_x xdrive_follower_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X102 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X105 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X106 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X107 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X111 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X114 outp tan xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X121 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X127 tail_q qp xdrive_q_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X129 xdrive_follower_tail xdrive_gbias xdrive_gbias vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X130 tail_q qn xdrive_q_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X135 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X136 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X138 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X139 xcore_s_b dbp xcore_d_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X145 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X150 xcore_d_b dbp xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X153 xdrive_gbias xdrive_gbias xdrive_follower_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X154 outp tap xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X156 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X157 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X159 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=2
X161 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X162 xcore_d_a dap xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X165 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X169 xcore_s_a tan outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X170 xcore_s_a tap outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X171 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X172 outp tbp xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X173 outp tbn xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X176 xcore_s_a dap xcore_d_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X178 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X181 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X182 xdrive_i_p in tail_i vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X184 xdrive_q_p qn tail_q vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X185 xcore_s_b tbp outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X186 xcore_s_b tbn outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X191 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X192 xdrive_gbias xdrive_follower_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X196 outp tap xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X197 xcore_xbias_q5 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X198 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X201 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X203 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X207 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X208 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X212 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X213 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X217 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X218 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X224 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X227 vdd xdrive_follower_x xdrive_follower_x vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X231 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X237 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X240 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X242 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X248 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X255 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X261 tail_q qn xdrive_q_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X262 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X264 tail_q qp xdrive_q_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X267 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X269 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X270 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X277 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X281 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X282 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X284 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X285 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X286 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X287 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=18.56 ps=137.28 w=4 l=1
X290 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X291 outn iref xcore_xbias_q5 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X292 xcore_s_b dbn xcore_d_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X294 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X302 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X306 outp tap xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X307 xcore_d_b dbn xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X308 xcore_d_a dap xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X309 xdrive_gbias xdrive_gbias xdrive_follower_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X313 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X316 outp tbn xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X317 xcore_s_a tan outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X318 xcore_s_a tap outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X319 outp tbp xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X321 xdrive_i_n ip tail_i vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X323 xcore_s_a dap xcore_d_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X324 xdrive_q_n qp tail_q vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X325 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X326 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X329 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X330 xcore_s_b tbn outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X331 outp tap xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X334 xcore_s_b tbp outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X335 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X338 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X340 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=2
X342 vdd xdrive_follower_x xdrive_gbias vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X343 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X344 xcore_s_b dbn xcore_d_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X345 vdd xdrive_follower_x xdrive_gbias vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X350 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X354 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X355 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X357 xdrive_i_n ip tail_i vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X360 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X361 xdrive_q_n qp tail_q vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X362 xcore_d_b dbn xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X367 outp tan xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X369 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X370 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X378 xdrive_gbias xdrive_follower_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X382 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X388 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X393 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X396 xdrive_follower_x ibias xdrive_follower_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X397 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X399 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X401 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X404 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X405 tail_i ip xdrive_i_n vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X408 xcore_xbias_p xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X409 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X411 tail_i in xdrive_i_p vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.6
X414 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X415 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X420 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X422 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X428 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X431 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X435 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X439 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X440 vdd xdrive_follower_x xdrive_follower_x vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X443 outn iref xcore_xbias_q5 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X444 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X448 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X451 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=2
X456 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X459 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X461 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X464 xcore_xbias_q1 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X465 xcore_d_b iref xcore_xbias_q2 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X466 xdrive_follower_x xdrive_follower_x vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=1
X469 xcore_xbias_q3 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X470 xdrive_follower_tail xdrive_gbias xdrive_gbias vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1
X473 xcore_xbias_q5 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X474 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X475 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.6
X480 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X482 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X483 xcore_d_a dan xcore_s_a vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X487 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=0 ps=0 w=30 l=0.3
X489 tail_i iref xcore_xbias_q3 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X490 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X491 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X492 xcore_s_a tap outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X493 outp tbn xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X494 outp tbp xcore_s_b vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X495 xcore_s_a tan outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X498 xcore_s_a dan xcore_d_a vss sky130_fd_pr__nfet_01v8 ad=4.35 pd=30.29 as=8.7 ps=60.58 w=30 l=0.3
X499 xcore_xbias_q4 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X505 xcore_xbias_q2 xcore_xbias_y vss vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X507 xdrive_i_p in tail_i vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X509 xcore_s_b tbn outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X510 xcore_s_b tbp outp vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=60.58 as=4.35 ps=30.29 w=30 l=0.3
X513 tail_q iref xcore_xbias_q4 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
X514 xdrive_q_p qn tail_q vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.6
X515 xcore_d_a iref xcore_xbias_q1 vss sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=2
.ends quadrupler
