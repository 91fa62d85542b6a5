* Comparator testbench fixture

* feed the comparator from its own source
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}
Vss vss 0 0

* make the bias bus from the 8 uA master
Imaster vss master_src 8u
Rmaster master_src vss 10Meg
Vmaster master_src imaster 0
Xmaster imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd vss ref_master

* load the bus like the rest of the converter
Cvbn vbn vss 5p
Cvcn vcn vss 1.5p
Cvbp vbp vss 10p
Cvcp vcp vss 3p

* bias the sender sinks
* Long devices keep the two copies far better matched than those of pre_csh and csha.
Isender_vn vdd sender_vn 14u
Rsender_vn vdd sender_vn 10Meg
Xsender_vn_cas sender_vn vcn sender_vn_mid vss sky130_fd_pr__nfet_01v8 W=56 L=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xsender_vn sender_vn_mid sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6

* step the held sender currents early in auto-zero, while the sender tracks
* Each side's base current cancels the reference pair that the previous stage's
* decision puts on its lines, so sig_prev and sig_test are the line currents.
Isig_p gate_p vss PWL(0 {14u+4u*(2*d_prev-1)+sig_prev/2} 505n {14u+4u*(2*d_prev-1)+sig_prev/2}
+ 515n {14u+4u*(2*d_test-1)+sig_test/2})
Isig_n gate_n vss PWL(0 {14u-4u*(2*d_prev-1)-sig_prev/2} 505n {14u-4u*(2*d_prev-1)-sig_prev/2}
+ 515n {14u-4u*(2*d_test-1)-sig_test/2})
Rsig_p gate_p vss 10Meg
Rsig_n gate_n vss 10Meg
Xhold_cas_p gate_p vcp hold_mid_p vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xhold_p hold_mid_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xhold_cas_n gate_n vcp hold_mid_n vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xhold_n hold_mid_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6

* switch the previous stage's decision at its strobe, the fall of phi2
Vref_d ref_d_src vss PWL(0 {vdd*d_prev} 725n {vdd*d_prev} 726n {vdd*d_test})
Vref_db ref_db_src vss PWL(0 {vdd*(1-d_prev)} 725n {vdd*(1-d_prev)} 726n {vdd*(1-d_test)})
Rref_d ref_d_src ref_d 100
Rref_db ref_db_src ref_db 100

* build copy A of the sender
* Each line carries its held current less a 14 uA bias sink and one side of its
* reference pair (sink on p, source on n), which leaves half the input on it.
Xa_src_p a_sp gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_cas_p a_out_p vcp a_sp vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xa_snk_p a_kp sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_sncas_p a_out_p vcn a_kp vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xa_src_n a_sn gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_cas_n a_out_n vcp a_sn vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xa_snk_n a_kn sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xa_sncas_n a_out_n vcn a_kn vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xa_ref a_out_p a_out_n ref_d ref_db vrp vrpc vrn vrnc vdd vss ref_slave

* meter copy A ahead of every receiver
Vmeter_ap a_out_p line_ap 0
Vmeter_an a_out_n line_an 0

* build copy B of the sender
Xb_src_p b_sp gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_cas_p line_bp vcp b_sp vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xb_snk_p b_kp sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_sncas_p line_bp vcn b_kp vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xb_src_n b_sn gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_cas_n line_bn vcp b_sn vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xb_snk_n b_kn sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xb_sncas_n line_bn vcn b_kn vss sky130_fd_pr__nfet_01v8 W=14 L=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xb_ref line_bp line_bn ref_d ref_db vrp vrpc vrn vrnc vdd vss ref_slave

* add wire loads
Cw_ap line_ap vss 20f
Cw_an line_an vss 20f
Cw_bp line_bp vss 20f
Cw_bn line_bn vss 20f
Cw_d d vss 20f
Cw_db db vss 20f

* load copy A with the next CSHA input outside auto-zero
Xrx_sw_p line_ap clk_rx rx_p vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx_sw_n line_an clk_rx rx_n vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrx_src_p rx_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_cas_p rx_p vcp rx_sp vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_diode_p rx_p rx_p vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrx_src_n rx_sn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_cas_n rx_n vcp rx_sn vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xrx_diode_n rx_n rx_n vss vss sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* place the comparator
Xdut line_bp line_bn line_ap line_an d db clk_c clk_cd clk_a clk_ad vbn vcn vbp vcp vdd_dut vss ccmp
