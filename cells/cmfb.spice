* common-mode feedback, current sensing
.subckt cmfb a b ref out en vdd vss

* make the local enable complement
Xinp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense a and b while en is high and the reference otherwise
* The host's held gates cannot follow in hold, so an integrator still sensing them would wind up.
Xga a en sga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgb b en sgb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xra2 ref enb sga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrb2 ref enb sgb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy the two sensed gates at one sixteenth of an output unit
* Summing currents rather than gate voltages keeps the sensed common mode linear in the signal.
Xsa mir sga vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xsb mir sgb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* copy the reference gate twice at the same size
Xra drive ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xrb drive ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18

* subtract the sensed sum from the reference sum
Xmd mir mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmo drive mir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrate the difference only while en is high
* The sense copies see the reference in hold, but their drains sit at other voltages, and the
* small difference would still integrate over the hold phase.
Xsw drive en out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcap vss out vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends cmfb
