* Offset-canceled current comparator
.subckt ccmp bp bn ap an d db clk_c clk_cd clk_a clk_ad vbn vcn vbp vcp vdd vss

* buffer the auto-zero clocks
* The dummy switches take a third inverter so that they turn on after S1 and S4 open.
Xaz_inv_n az_b clk_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaz_inv_p az_b clk_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xaz_buf_n az az_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaz_buf_p az az_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xaz_late_n az_late_b az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xaz_late_p az_late_b az vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xazd_inv_n azd_b clk_ad vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xazd_inv_p azd_b clk_ad vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xazd_buf_n azd azd_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xazd_buf_p azd azd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xazd_late_n azd_late_b azd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xazd_late_p azd_late_b azd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer the strobe clock
Xstrobe_inv_n strobe_b clk_c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstrobe_inv_p strobe_b clk_c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_buf_n strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xstrobe_buf_p strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* steer copy B in during clk_a and from clk_cd rise to clk_c fall
Xlate_nand_n1 late_b clk_c late_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_nand_n2 late_mid clk_cd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_nand_p1 late_b clk_c vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_nand_p2 late_b clk_cd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsteer_nand_n1 b_in az_b steer_mid vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsteer_nand_n2 steer_mid late_b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsteer_nand_p1 b_in az_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsteer_nand_p2 b_in late_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsteer_inv_n b_in_b b_in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsteer_inv_p b_in_b b_in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch the input lines
* Copy A enters crossed during clk_a only. NMOS switches suffice at the 0.7 V inputs.
Xsw_bp_in bp b_in x_p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_bn_in bn b_in x_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_an_in an az x_p vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_ap_in ap az x_n vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_bp_dummy bp b_in_b dummy vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsw_bn_dummy bn b_in_b dummy vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias the catcher gates
* Two weak-inversion diodes put the gate one step above the input level, so the
* catchers stay near 0.3 uA until a line pulls more than the input bias out.
Xcatch_bias_src catch_gate vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcatch_bias_upper catch_gate catch_gate catch_mid vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcatch_bias_lower catch_mid catch_mid vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold the idle copy B lines at the input level
* Both lines share one node, which then carries only their common mode.
Xdummy_src dummy_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy_cas dummy vcp dummy_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdummy_diode dummy dummy vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdummy_catch vdd catch_gate dummy vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* receive the inputs for Rm1
* A 2 uA source into a long diode holds each input near one unit Vgs, and the
* 1:1 copy sends the line current on to the Rm1 output.
Xin_src_p input_mid_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_cas_p x_p vcp input_mid_p vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_diode_p x_p x_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_catch_p vdd catch_gate x_p vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin_copy_p n1_p x_p vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_src_n input_mid_n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_cas_n x_n vcp input_mid_n vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_diode_n x_n x_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xin_catch_n vdd catch_gate x_n vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xin_copy_n n1_n x_n vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load Rm1 and close the Gm1 loop
* The W=0.42 L=8 diode sets Rm1 near 0.7 Meg. The stored device takes about 90%
* of the node current, which gives a loop gain near 13 in auto-zero.
* The node sits one strong PMOS drop below vdd (0.44 V at ss), so the NMOS S1 keeps
* its overdrive at every corner.
* C1 of 290 fF with the half-size dummy switch keeps Gm1*Qinj1/C1 under 5 nA.
* The 50 fF node capacitor sets the loop crossover near 37 MHz for 80 degrees of margin.
Xrm1_load_p n1_p n1_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgm1_p n1_p g1_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1_p n1_p az g1_p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs1_dummy_p g1_p az_late_b g1_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_p g1_p vdd sky130_fd_pr__cap_mim_m3_1 W=12 L=12
Xcn1_p n1_p vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Xrm1_load_n n1_n n1_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgm1_n n1_n g1_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1_n n1_n az g1_n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs1_dummy_n g1_n az_late_b g1_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc1_n g1_n vdd sky130_fd_pr__cap_mim_m3_1 W=12 L=12
Xcn1_n n1_n vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* bias the Gm2 tail
* A wide tail on its own diode keeps its saturation voltage low, because the
* pair sources sit only about 0.25 V below vdd.
Xtail_sink_cas tail_bias vcn tail_mid vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_sink tail_mid vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtail_diode tail_bias tail_bias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgm2_src gm2_tail tail_bias vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fold Gm2 into Rm3
* The pair runs in weak inversion for the lowest gate drop, and the folded copies
* double its current into Rm3.
Xgm2_p n2_p n1_p gm2_tail vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgm2_n n2_n n1_n gm2_tail vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfold_p n2_p n2_p vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfold_n n2_n n2_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfold_copy_p n3_p n2_p vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfold_copy_n n3_n n2_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load Rm3 and close the Gm3 loop
* Same ratio as Rm1, loop gain near 10 and about 54 degrees of margin. C3 of 200 fF
* slows the loop enough that it stores little of the Rm1 ramp before S4 opens.
Xrm3_load_p n3_p n3_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrm3_load_n n3_n n3_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgm3_p n3_p g3_p vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgm3_n n3_n g3_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs4_p n3_p azd g3_p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs4_n n3_n azd g3_n vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xs4_dummy_p g3_p azd_late_b g3_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xs4_dummy_n g3_n azd_late_b g3_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xc3_p g3_p vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xc3_n g3_n vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* regenerate at the fall of clk_c
* Small input devices limit the kickback into the high-impedance Rm3 outputs.
Xlatch_tail latch_tail strobe vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlatch_in_p latch_q_p n3_p latch_tail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_in_n latch_q_n n3_n latch_tail vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_pcross_p latch_out_p latch_out_n latch_q_p vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_pcross_n latch_out_n latch_out_p latch_q_n vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_ncross_p latch_out_p latch_out_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_ncross_n latch_out_n latch_out_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_reset_p latch_out_p strobe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_reset_n latch_out_n strobe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_clear_p latch_q_p strobe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlatch_clear_n latch_q_n strobe vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the decision for one period
Xhold_q_n1 q latch_out_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_q_n2 q q_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_q_p1 hold_q_mid latch_out_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_q_p2 q q_b hold_q_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_qb_n1 q_b latch_out_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_qb_n2 q_b q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhold_qb_p1 hold_qb_mid latch_out_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhold_qb_p2 q_b q hold_qb_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* drive d and db
Xd_n d q_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_p d q_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdb_n db q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdb_p db q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ccmp
