Loop gain of the two auto-zero loops
* shunt every node with 1 Tohm
* Without it the operating point fails to converge at ff with the ref_master start-up detector.
.option rshunt=1e12
.param az_level={vdd} azd_level={vdd} drive1=0 drive3=0
.param sig_prev=0 sig_test=0 d_prev=1 d_test=1
.csparam vdd_level={vdd}

.include $ROOT/benches/include/ccmp_fixture.inc

* hold the clocks in the auto-zero state
* The next CSHA input takes copy A whenever S1 is held open below.
Vphi2 phi2_src vss {vdd}
Vphi1 phi1_src vss 0
Rphi2 phi2_src phi2 100
Rphi1 phi1_src phi1 100
Xclocks phi1 phi2 clk_c p1b clk_cd p1db clk_a p2b clk_ad p2db vdd vss phase_gen
Vrx rx_src vss {vdd - az_level}
Rrx rx_src clk_rx 100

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
