* Two-phase clock buffers
.subckt phase_gen phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* Phase 1, input stage
XIN1_P a1 phi1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1_N a1 phi1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive p1 and p1b
XPRE1_P e1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRE1_N e1 a1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUT1_P p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT1_N p1 a1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTB1_P p1b e1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTB1_N p1b e1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay a1 with long-channel inverters
* Four stages of W=1 with L=4 nfet and L=1.5 pfet give 11 ns at tt and 8.4 to 14.4 ns over the corners and crossings.
* Keep W=1. At W=0.42 the narrow-width threshold shift makes the delay swing 8.3 to 16.4 ns.
XDLY1_0_P dly1_0 a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_0_N dly1_0 a1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_1_P dly1_1 dly1_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_1_N dly1_1 dly1_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_2_P dly1_2 dly1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_2_N dly1_2 dly1_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_3_P dly1_3 dly1_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY1_3_N dly1_3 dly1_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive p1d and p1db
XSQR1_P f1 dly1_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQR1_N f1 dly1_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTD1_P p1d dly1_3 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOUTD1_N p1d dly1_3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOUTDB1_P p1db f1 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTDB1_N p1db f1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Phase 2, input stage
XIN2_P a2 phi2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2_N a2 phi2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive p2 and p2b
XPRE2_P e2 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRE2_N e2 a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUT2_P p2 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOUT2_N p2 a2 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTB2_P p2b e2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTB2_N p2b e2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Delay a2 with long-channel inverters, sized as for phase 1
XDLY2_0_P dly2_0 a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_0_N dly2_0 a2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_1_P dly2_1 dly2_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_1_N dly2_1 dly2_0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_2_P dly2_2 dly2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_2_N dly2_2 dly2_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_3_P dly2_3 dly2_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLY2_3_N dly2_3 dly2_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive p2d and p2db
XSQR2_P f2 dly2_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSQR2_N f2 dly2_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOUTD2_P p2d dly2_3 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOUTD2_N p2d dly2_3 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XOUTDB2_P p2db f2 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTDB2_N p2db f2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
