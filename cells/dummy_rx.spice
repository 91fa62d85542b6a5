* dummy line receiver
.subckt dummy_rx ip in en vbn vcn vbp vcp vdd vss

* join both lines on one node while en is high
* The differential current only passes from one line to the other, so the node needs no large bias.
Xswp ip en mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswn in en mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the node at the receiver voltage with 2 uA
* W=4 L=4 at 2 uA is the density and length of the receivers' input reference devices.
Xsrc srcd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrcc mid vcp srcd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdio mid mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dummy_rx
