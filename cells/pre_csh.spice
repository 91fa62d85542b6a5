* current pre-sample/hold, two unity copies
.subckt pre_csh inp inn oap oan obp obn clk_t clk_td clk_h clk_hd vbn vcn vbp vcp vdd vss

* make local clock complements
Xisp clk_tb clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisn clk_tb clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidbp clk_tdb clk_td vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xidbn clk_tdb clk_td vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park the input on the dummy whenever it is not tracking
Xnop1 nor1 clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnop2 en clk_td nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnon1 en clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 en clk_td vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummy inp inn en vbn vcn vbp vcp vdd vss dummy_rx

* connect the sensor to the regulated inputs from the rise of clk_t to the fall of clk_td
* The switch resistance, about 350 ohm, also damps the input resonance and stays within the
* 700 ohm input resistance at ss.
Xiap inp clk_t xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xian inn clk_t xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinp inp clk_td xp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinn inn clk_td xn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* sink the input bias, about 10 uA
Xbsp bsdp vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xbscp xp vcn bsdp vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xbsn bsdn vbn vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xbscn xn vcn bsdn vss sky130_fd_pr__nfet_01v8 w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* absorb the input common mode, about 3 uA each
Xactp xp cm aclp vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xactn xn cm acln vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* limit each actuator to about 8 uA so a wound-up loop cannot starve the input
Xalp aclp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xaln acln vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcmfb gp gn ref cm clk_td vdd vss cmfb

* make the common-mode reference from a replica of one output unit
* Scaling W from the unit devices misses by 10 to 20% with corner-dependent narrow-width effects,
* so the loop holds the holders at the current of a replica with the output geometry.
Xrp rpd ref vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xrpc ref vcp rpd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xrn rnd vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrnc ref vcn rnd vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold the gates, one output unit each
Xhp hdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xhcp hop vcp hdp vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xhn hdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xhcn hon vcp hdn vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18

* steer the holder currents to ground while holding
* The input node then keeps its conveyor current in hold, so the booster never rails and the
* node is at its regulated voltage when the next sample starts. The cascodes stay saturated with
* their drains at ground, and only there do the series switches stay fully on at ss. The holders
* are on the input from the rise of clk_t to the fall of clk_td.
Xhsp hop clk_t xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhsn hon clk_t xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhtp hop clk_td xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhtn hon clk_td xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhdp hop clk_tb hmp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhdn hon clk_tb hmn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhep hmp clk_tdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhen hmn clk_tdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regulate the input node at the Vgs of a unit nfet
* A large booster device keeps its voltage noise low, because the sensor capacitance turns that
* noise into input current.
* With the 5 pF sensor the regulated input looks inductive, so the booster and conveyor run
* fast enough to keep that resonance near 20 MHz, well above the sample loop.
Xbop bcp xp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xblp bcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbon bcn xn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbln bcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* convey the input error current, about 9 uA quiescent
* A conveyor that never cuts off keeps the loop linear through a full-scale step, which the
* 5 pF sensor on the input node would otherwise turn into a slow overshoot.
Xcvp dp bcp xp vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xcvn dn bcn xn vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sense the conveyor current in a level-shifted pfet diode
* A plain pfet diode would sit near 0.75 V and leave the conveyor in triode, so its gate is
* taken one nfet Vgs below the drain node, which then rests near 1.5 V.
Xddp dp kp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlsp dp dp kp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbp kp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xddn dn kn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlsn dn dn kn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbn kn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow the shifted diode loop so its own pole stays well above the sample loop
Xcdp vss dp vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcdn vss dn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror about a fifth of it down to the fold
Xdmp fp kp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdmn fn kn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mirror the fold onto the loop output with a gain of two
Xedp fp fp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xemp emcp fp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xedn fn fn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xemn emcn fn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode the loop output for dc gain
Xemcp ap vcn emcp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xemcn an vcn emcn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source the loop output bias, 7 uA
Xasp asdp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xascp ap vcp asdp vdd sky130_fd_pr__pfet_01v8 w=19.2 l=1 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xasn asdn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98
Xascn an vcp asdn vdd sky130_fd_pr__pfet_01v8 w=19.2 l=1 ad=5.568 as=5.568 pd=38.98 ps=38.98

* sample the holder gates
Xswp ap clk_t gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswn an clk_t gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdp gp clk_tb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsdn gn clk_tb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* park the loop outputs on pfet diodes during the hold phase
* Left open they rail, and the charge they bring back at the next sample costs settling time.
* In hold the conveyor carries the whole input bias, so the fold sinks several uA here.
Xpkp ap clk_h pkp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpkn an clk_h pkn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpdkp pkp pkp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpdkn pkn pkn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xchp gp vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17
Xchn gn vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* copy to A, one output unit each, crossed
Xoap oadp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoacp oan vcp oadp vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoan oadn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xoacn oap vcp oadn vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xsap sadp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsacp oan vcn sadp vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsan sadn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsacn oap vcn sadn vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* copy to B, likewise
Xobp obdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobcp obn vcp obdp vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobn obdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xobcn obp vcp obdn vdd sky130_fd_pr__pfet_01v8 w=12.8 l=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
Xsbp sbdp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbcp obn vcn sbdp vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbn sbdn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xsbcn obp vcn sbdn vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends pre_csh
