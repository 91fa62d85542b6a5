* current sample/hold amplifier, gain two
.subckt csha ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss

* make local clock complements
Xisp clk_sb clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisn clk_sb clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidbp clk_sdb clk_sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xidbn clk_sdb clk_sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable the dummy only while the input is off and the hold phase is off
Xnop1 nor1 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnop2 nor2 clk_sd nor1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnop3 en clk_h nor2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnon1 en clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 en clk_sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon3 en clk_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummy ip in en vbn vcn vbp vcp vdd vss dummy_rx

* connect the lines to the regulated inputs from the rise of clk_s to the fall of clk_sd
* The input arrives together with the held current, so a repeated sample starts settled.
Xiap ip clk_s xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xian in clk_s xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinp ip clk_sd xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn in clk_sd xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink the input bias, about 7 uA
Xbsp bsdp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbscp xp vcn bsdp vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbsn bsdn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbscn xn vcn bsdn vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* absorb the input common mode, about 3 uA each
Xactp xp cm aclp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xactn xn cm acln vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* limit each actuator to about 8 uA so a wound-up loop cannot starve the input
Xalp aclp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xaln acln vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcmfb gp gn ref cm clk_sd vdd vss cmfb

* make the common-mode reference from a replica of one output unit
* Scaling W from the unit devices misses by 10 to 20% with corner-dependent narrow-width effects,
* so the loop holds the holders at the current of a replica with the output geometry.
Xrp rpd ref vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xrpc ref vcp rpd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xrn rnd vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrnc ref vcn rnd vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* clamp the input node against a cut-off conveyor
* In hold, or while a large step slews the gate, the holder can carry more than the input sinks.
* The conveyor then cuts off and the node would fly up until the holder cascode and the sender leave
* saturation. This diode carries under 1 uA at the regulated voltage and takes the excess within 100 mV.
Xclp xp xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcln xn xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull the loop output up hard when the conveyor is cut off
* The booster output falls far below its working point only when the holder carries too much,
* so these devices are off in normal regulation and add no quiescent current.
Xpup ap bcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpun an bcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the gates, one output unit each
Xhp hdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xhcp hop vcp hdp vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xhn hdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xhcn hon vcp hdn vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18

* steer the holder currents to ground while holding
* The input node then keeps its conveyor current in hold, so the booster never rails and the
* node is at its regulated voltage when the next sample starts. The cascodes stay saturated with
* their drains at ground, and only there do the series switches stay fully on at ss. The holders
* are on the input from the rise of clk_s to the fall of clk_sd.
Xhsp hop clk_s xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhsn hon clk_s xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhtp hop clk_sd xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhtn hon clk_sd xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhdp hop clk_sb hmp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhdn hon clk_sb hmn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhep hmp clk_sdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhen hmn clk_sdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regulate the input node at the Vgs of a unit nfet
Xbop bcp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblp bcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbon bcn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbln bcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* convey the input error current, about 3 uA quiescent
Xcvp dp bcp xp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcvn dn bcn xn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense the conveyor current in a level-shifted pfet diode
* A plain pfet diode would sit near 0.75 V and leave the conveyor in triode, so its gate is
* taken one nfet Vgs below the drain node, which then rests near 1.5 V.
Xddp dp kp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsp dp dp kp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlbp kp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xddn dn kn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlsn dn dn kn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlbn kn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slow the shifted diode loop so its own pole stays well above the sample loop
Xcdp vss dp vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xcdn vss dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror half of it down to the fold
Xdmp fp kp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdmn fn kn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror the fold onto the loop output with a gain of two
Xedp fp fp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xemp emcp fp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xedn fn fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xemn emcn fn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode the loop output for dc gain
Xemcp ap vcn emcp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xemcn an vcn emcn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source the loop output bias, 7 uA
* This sets the conveyor current to about 3 uA at every corner. A smaller value let the
* common-mode loop settle with the conveyor cut off at ss.
Xasp asdp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xascp ap vcp asdp vdd sky130_fd_pr__pfet_01v8 w=19.2 l=1 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xasn asdn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xascn an vcp asdn vdd sky130_fd_pr__pfet_01v8 w=19.2 l=1 ad=5.568 as=5.568 pd=38.98 ps=38.98

* sample the holder gates
Xswp ap clk_s gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswn an clk_s gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdp gp clk_sb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsdn gn clk_sb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* park the loop outputs on pfet diodes during the hold phase
* Left open they rail, and the charge they bring back at the next sample costs settling time.
* In hold the conveyor carries the whole input bias, so the fold sinks several uA here.
Xpkp ap clk_h pkp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpkn an clk_h pkn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdkp pkp pkp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdkn pkn pkn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xchp gp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xchn gn vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* copy to A, two output units each, crossed
Xoap1 oadp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoap2 oadp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoacp oan vcp oadp vdd sky130_fd_pr__pfet_01v8 w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
Xoan1 oadn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoan2 oadn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoacn oap vcp oadn vdd sky130_fd_pr__pfet_01v8 w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
Xsap1 sadp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsap2 sadp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsacp oan vcn sadp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsan1 sadn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsan2 sadn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsacn oap vcn sadn vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* copy to B, likewise
Xobp1 obdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobp2 obdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobcp obn vcp obdp vdd sky130_fd_pr__pfet_01v8 w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
Xobn1 obdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobn2 obdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobcn obp vcp obdn vdd sky130_fd_pr__pfet_01v8 w=25.6 l=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
Xsbp1 sbdp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbp2 sbdp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbcp obn vcn sbdp vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsbn1 sbdn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbn2 sbdn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbcn obp vcn sbdn vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends csha
