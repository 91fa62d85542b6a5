Loop gain of the two auto-zero loops
* shunt every node with 1 Tohm
* Without it the operating point fails to converge at ff with the ref_master start-up detector.
.option rshunt=1e12
.param az_level={vdd} azd_level={vdd} drive1=0 drive3=0
.csparam vdd_level={vdd}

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

* hold the clocks in the auto-zero state
* The next CSHA input takes copy A whenever S1 is held open below.
Vphi2 phi2_src vss {vdd}
Vphi1 phi1_src vss 0
Rphi2 phi2_src phi2 100
Rphi1 phi1_src phi1 100
Xclocks phi1 phi2 clk_c p1b clk_cd p1db clk_a p2b clk_ad p2db vdd vss phase_gen
Vrx rx_src vss {vdd - az_level}
Rrx rx_src clk_rx 100

* bias the sender sinks
* Long devices keep the two copies about as well matched as in a real CSHA.
Isender_vn vdd sender_vn 14u
Rsender_vn vdd sender_vn 10Meg
Xsender_vn_cas sender_vn vcn sender_vn_mid vss sky130_fd_pr__nfet_01v8 W=56 L=1 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xsender_vn sender_vn_mid sender_vn vss vss sky130_fd_pr__nfet_01v8 W=56 L=8 ad=16.24 as=16.24 pd=112.6 ps=112.6

* step the held sender currents early in auto-zero, while the sender tracks
Isig_p gate_p vss 18u
Isig_n gate_n vss 10u
Rsig_p gate_p vss 10Meg
Rsig_n gate_n vss 10Meg
Xhold_cas_p gate_p vcp hold_mid_p vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xhold_p hold_mid_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6
Xhold_cas_n gate_n vcp hold_mid_n vdd sky130_fd_pr__pfet_01v8 W=28 L=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
Xhold_n hold_mid_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=56 L=4 ad=16.24 as=16.24 pd=112.6 ps=112.6

* hold the previous stage's decision at one
Vref_d ref_d_src vss {vdd}
Vref_db ref_db_src vss 0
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
Cw_ap line_ap vss 15f
Cw_an line_an vss 15f
Cw_bp line_bp vss 15f
Cw_bn line_bn vss 15f
Cw_d d vss 30f
Cw_db db vss 30f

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

* hold one storage switch open through its internal gate net
* The loops close inside the cell, so each probe breaks the loop at an open
* storage switch and closes it again through a copy of that switch.
Vhold_az xdut.az vss {az_level}
Vhold_azd xdut.azd vss {azd_level}

* break loop 1 at S1
Lprobe1 xdut.n1_p probe1 1k
Cprobe1 probe1 drive1_node 1
Vdrive1 drive1_node vss DC 0 AC {drive1}
Vgate1 gate1 vss {vdd - az_level}
Xs1_copy probe1 gate1 xdut.g1_p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* break loop 3 at S4
Lprobe3 xdut.n3_p probe3 1k
Cprobe3 probe3 drive3_node 1
Vdrive3 drive3_node vss DC 0 AC {drive3}
Vgate3 gate3 vss {vdd - azd_level}
Xs4_copy probe3 gate3 xdut.g3_p vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
save v(xdut.n1_p) v(probe1) v(xdut.n3_p) v(probe3)
setplot const
let unity_hz = 0
let unity_phase = -180
let dc_gain_db = 0

* measure loop 1 with S1 held open
alterparam az_level = 0
alterparam azd_level = $&vdd_level
alterparam drive1 = 1
alterparam drive3 = 0
reset
ac dec 40 1k 10G
let gain_db = db(-v(xdut.n1_p) / v(probe1))
let phase = 180 / pi * cph(-v(xdut.n1_p) / v(probe1))
meas ac dc_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find phase when gain_db=0 fall=1
set text1 = "$&unity_phase"
echo "loop 1: dc gain $&dc_gain_db dB, unity at $&unity_hz Hz"
setplot const
destroy all

* measure loop 3 with S4 held open
alterparam az_level = $&vdd_level
alterparam azd_level = 0
alterparam drive1 = 0
alterparam drive3 = 1
reset
ac dec 40 1k 10G
let gain_db = db(-v(xdut.n3_p) / v(probe3))
let phase = 180 / pi * cph(-v(xdut.n3_p) / v(probe3))
meas ac dc_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_phase find phase when gain_db=0 fall=1
set text3 = "$&unity_phase"
echo "loop 3: dc gain $&dc_gain_db dB, unity at $&unity_hz Hz"
setplot const
destroy all

* report the worse loop
let az1_pm_deg = 180 + $text1
let az3_pm_deg = 180 + $text3
let phase_margin_deg = az1_pm_deg
if az3_pm_deg < phase_margin_deg
  let phase_margin_deg = az3_pm_deg
end
echo "az1_pm_deg = $&az1_pm_deg"
echo "az3_pm_deg = $&az3_pm_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
