* Bias and reference master
.subckt ref_master imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd vss

* Master diode, two slave sinks
* Every device from imaster to vrp and vrn is a separate slave-size instance at the slave current density,
* because unit devices in this path gave 1 to 3% reference error with mismatch.
XMASTER_CAS0 imaster vrnc xm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMASTER0 xm imaster vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMASTER_CAS1 imaster vrnc xm vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMASTER1 xm imaster vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Top up vcn
* This always-on leak carries 0.54 uA (tt) to 0.73 uA (ff) into the vcn diode, about a third of
* its current. vcn was set with it in place, so it stays, but the start-up no longer relies on it.
XSTART vcn vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Detect a dead bus
* At power-up every PMOS gate of the bus rides up with vdd through its own gate capacitance, so all
* mirrors can rest off with imaster charging up alone. up rises only when vbp has fallen far enough
* for XUP_P to beat XUP_HOLD, and vbp falls only once vrn, vrp and vbn all carry current.
* XUP_DEAD arms the kick, because vrpc sits near vdd whenever the bus is off.
XUP_P up vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUP_DEAD up vrpc vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUP_HOLD up start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTART_INV_P start up vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_INV_N start up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Open the cascodes
* While start is high, the NMOS cascode gates are lifted and the PMOS ones pulled down.
XKICK_RPC vrpc start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_CP vcp start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_RNC vrnc up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKICK_CN vcn up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Fill the vrn gates
* Current is added into imaster only while vrn is low, because an overshoot on vrn decays at the
* master diode's own rate (0.7 us). XFILL_N is a quarter master device, 1 uA at the final vrn.
XFILL_P vrnlow up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFILL_N vrnlow vrn vss vss sky130_fd_pr__nfet_01v8 W=8 L=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFILLB_P fillb vrnlow vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFILLB_N fillb vrnlow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_MASTER imaster fillb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drain the vrp gates
* Likewise vrp is pulled down only while it is high. XDRAIN_P is one slave source, 4 uA at the final vrp.
XDRAIN_N vrphigh start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDRAIN_P vrphigh vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XDRAINB_P drain vrphigh vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDRAINB_N drain vrphigh vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_RP vrp drain vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Speed up vbp
* Extra sinks on vbn join the vbp diode while start is high. They take their current from the
* chain itself, so they cannot pull vbp down on a dead bus and fool the detector.
XFAST_BPS fbp start vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFAST_BP vbp vbn fbp vss sky130_fd_pr__nfet_01v8 W=24 L=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Reference source gate vrp
* Four sinks on the master gate feed a diode of four slave sources at twice the master current,
* so vrp settles about as fast as vrn.
XVRP_CASN0 vrp vrnc xrp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVRP_SNK0 xrp imaster vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XVRP_CASN1 vrp vrnc xrp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVRP_SNK1 xrp imaster vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XVRP_CASN2 vrp vrnc xrp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVRP_SNK2 xrp imaster vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XVRP_CASN3 vrp vrnc xrp vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVRP_SNK3 xrp imaster vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XVRP_SRC0 yrp vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XVRP_CAS0 vrp vrpc yrp vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVRP_SRC1 yrp vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XVRP_CAS1 vrp vrpc yrp vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVRP_SRC2 yrp vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XVRP_CAS2 vrp vrpc yrp vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVRP_SRC3 yrp vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XVRP_CAS3 vrp vrpc yrp vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Reference sink gate vrn
* vrn is the master diode gate itself, so a slave sink mirrors the master through one pair of devices.
* Two ports can't be shorted inside a cell, so an always-on nfet joins them. It carries no DC current.
XTIE imaster vdd vrn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Unit sink gate vbn
* Two slave sources feed eight unit diodes at imaster/8 each. Keep every unit a separate W=1 device,
* because one wide device mirrors 20% off the W=1 units (narrow-width effects).
XVBN_SRC0 ybn vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XVBN_CASP0 vbn vrpc ybn vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVBN_SRC1 ybn vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XVBN_CASP1 vbn vrpc ybn vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XVBN_CAS0 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO0 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS1 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO1 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS2 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO2 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS3 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO3 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS4 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO4 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS5 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO5 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS6 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO6 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS7 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO7 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate vcn
* The L=14 diode at 1 uA puts the unit sink drain at 0.23 to 0.33 V over the corners.
XVCN_SRC ycn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVCN_CAS vcn vcp ycn vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVCN_DIO vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diode vbp, four units fed by four unit sinks
XVBP_CASN0 vbp vcn xbp vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_CASN1 vbp vcn xbp vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_CASN2 vbp vcn xbp vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_CASN3 vbp vcn xbp vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_SNK0 xbp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_SNK1 xbp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_SNK2 xbp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_SNK3 xbp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBP_SRC0 ybp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_SRC1 ybp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_SRC2 ybp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_SRC3 ybp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_CAS0 vbp vcp ybp vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_CAS1 vbp vcp ybp vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_CAS2 vbp vcp ybp vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVBP_CAS3 vbp vcp ybp vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascode gate vcp
* The L=14 diode at 1 uA puts the unit source drain 0.29 to 0.34 V below vdd.
XVCP_CASN vcp vcn xcp vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVCP_SNK xcp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVCP_DIO vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reference cascode gate vrnc
* The L=20 diode holds the slave sink drain at 0.25 to 0.28 V.
XVRNC_SRC yrnc vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_CAS vrnc vcp yrnc vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_DIO vrnc vrnc vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference cascode gate vrpc
* The L=12 diode holds the slave source drain 0.24 to 0.28 V below vdd.
XVRPC_CASN vrpc vcn xrpc vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVRPC_SNK xrpc vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVRPC_DIO vrpc vrpc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
