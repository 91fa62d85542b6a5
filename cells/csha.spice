* current sample/hold amplifier, gain two
.subckt csha ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss

* make local clock complements
Xisp clk_sb clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisn clk_sb clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* close the loop except between the fall of clk_s and the fall of clk_sd
* The input is still on in that window and the copies have just been sampled, so the holder
* gate only has to stay put. The loop-gain benches open the loop in this state.
Xlnp1 loop clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnp2 loop clk_sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn1 loop clk_sb lnm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn2 lnm clk_sd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* enable the dummy only while the input is off and the hold phase is off
Xnop1 nor1 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnop2 nor2 clk_sd nor1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnop3 en clk_h nor2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnon1 en clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 en clk_sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon3 en clk_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummy ip in en vbn vcn vbp vcp vdd vss dummy_rx

* connect the lines to the regulated inputs from the rise of clk_s to the fall of clk_sd
Xiap ip clk_s xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xian in clk_s xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinp ip clk_sd xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn in clk_sd xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* make the long-channel pfet gate, 1 uA per W=2 L=8
Xlbs lbd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlbc vbl vcn lbd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlbd vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* make the cascode gates
Xcps cpd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcpc vcpl vcn cpd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcpd vcpl vcpl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcns vcs vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcnd vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make the sink gate, four stacks of a third of a sink finger at 1 uA each
* Four stacks let the gate finish the last 60 to 100 mV after the start-up pump within about
* 1 us, and recover as fast from the bump that the copy sinks couple in when they leave triode.
Xsks0 vsink vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsks1 vsink vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsks2 vsink vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsks3 vsink vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskt0 vsink vsink skm vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskb0 skm vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskt1 vsink vsink skm vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskb1 skm vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskt2 vsink vsink skm vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskb2 skm vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskt3 vsink vsink skm vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xskb3 skm vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detect a low sink gate or common gate
* Each detector pulls its node high below about 60 % of the final current. Its pull-up comes
* from vbp, which ref_master sets up during the supply ramp, before any of these gates moves.
Xdsp ba vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xdst ba vsink dsm vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdsb dsm vsink vss vss sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcp bc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xdcn bc cm vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=20 ad=1.363 as=1.363 pd=9.98 ps=9.98

* hold the kick about 0.25 us after both gates are up
* kickn starts at ground with the supply, so the kick is asserted from the first instant.
Xkla kl1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xklb kl2 ba kl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xklc kickn bc kl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkld kickn ba vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkle kickn bc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xklf vss kickn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkip kick kickn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xkin kick kickn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull the long pfet gate and the pfet cascode gate down during the kick
* Both gates ride up with the supply and their own diodes discharge them with 1 uA. The nfet
* diode stops vbl near one threshold, close to its final value. It returns to kickn, which sits
* at ground during the kick and at the supply after it, where the diode has no gate drive. The
* small latch devices limit its current during the ramp. An inverter with a W=2 nfet in its
* place took 2.8 times the Newton iterations over the converter's first 3.5 us.
Xkbd vbl vbl kickn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xkcp vcpl kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pump the sink gate and the common gate while they are low
* Each pump is a plain pfet of 10 to 25 uA, switched by the inverted detector, so the pumps put
* no load on vbp.
Xpai pan ba vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpan pan ba vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpvs vsink pan vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpci pcn bc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpcn pcn bc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpcs cm pcn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink the input bias, common mode on the gate
* 400 um2 for the holder current plus the conveyor current, about 7 uA.
Xsip xp cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsin xn cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sense the held common mode against the reference
* The sense copies have the unit length and cascodes on the unit drain voltage, so their sum is a
* linear measure of the holder currents. A short copy would bend with the square law and move the
* held common mode on every full-scale sample.
Xqsa qsd gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqsb qsd gn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqsc qsm vcpl qsd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqra qrd ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqrb qrd ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqrc cm vcpl qrd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqmd qsm qsm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqmo cm qsm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrate the difference on the sink gates
Xcmc vss cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcmd vss cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* boost at the receiver density, 1 uA in W=1 L=2
* This puts the input node at the comparator's input voltage, within a few mV at every corner.
Xbop bcp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xblp bcp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbon bcn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbln bcn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* convey, 2 uA of it from a static source
Xcvp dp bcp xp vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcvn dn bcn xn vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcsp dp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcsn dn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense the rest in a level-shifted diode, about 0.7 uA
* A plain pfet diode would leave the conveyor in triode, so the diode gate sits one nfet Vgs
* below the drain.
Xsep dp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlsp dp dp kp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlbp kp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsen dn kn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlsn dn dn kn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlbn kn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold onto the loop output with a gain of four
* Short mirror devices keep the pole of the fold gate near 100 MHz. The loop output follows the
* holder gate down to 0.2 V at ss, so its cascode takes a stacked replica bias.
Xsmp fp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfdp fp fp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfmp fmp fp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfcp ap vfc fmp vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xsmn fn kn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfdn fn fn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfmn fmn fn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xfcn an vfc fmn vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xfrs vfc vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfrt vfc vfc vfm vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xfrb vfm vfc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass the static excess to the loop output when the sense diode cuts off
Xors ord ork vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xorl ord ord ork vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xorb ork vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xorg og og ord vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xori og vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xofp ap og dp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xofn an og dn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* catch a rise of the input node
* A full-scale step cuts the 1 uA conveyor off when the input current rises. The diode then takes
* the excess within about 0.2 V, and four times a copy of it slews the holder gate up. Both sit
* near 0.7 uA in regulation, and the pull-up reaches about 15 uA on a full-scale step.
Xkdp xp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkmp usp xp vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xudp usp usp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xump ap usp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkdn xn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkmn usn xn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xudn usn usn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xumn an usn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source the rest of the loop output bias, 1 uA
Xapp apd vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xacp ap vcpl apd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xapn and vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xacn an vcpl and vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive the holder gates
Xclp ap loop gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcln an loop gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold, one unit each, always on the input node
* A unit is two W=5 L=6 fingers at about 3 uA each, so the common-mode replica is one finger of
* the same geometry. Five units of 60 um2 on a gate keep the sample loop near 8 MHz.
Xhp1 hdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhp2 hdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhcp xp vcpl hdp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xhn1 hdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhn2 hdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xhcn xn vcpl hdn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stand in for the copy gates while holding
* The holder gate then carries about the same capacitance in both phases, so the loop keeps one
* crossover. The stand-in is two thirds of the copy gate area, as a saturated gate shows.
Xdsp gp clk_sb cdp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdsn gn clk_sb cdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcdp1 vdd cdp vdd vdd sky130_fd_pr__pfet_01v8 w=26.7 l=6 ad=7.743 as=7.743 pd=53.98 ps=53.98
Xcdn1 vdd cdn vdd vdd sky130_fd_pr__pfet_01v8 w=26.7 l=6 ad=7.743 as=7.743 pd=53.98 ps=53.98

* sample the copy gates at the fall of clk_s
Xswp gp clk_s cgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdp cgp clk_sb cgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswn gn clk_s cgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdn cgn clk_sb cgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make the common-mode reference, one finger and one sink finger
* A follower closes the replica, because a plain diode would leave its sink in triode.
Xrp rpd ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrpc rd vcpl rpd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrnc rd vcs rnt vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrnt rnt vsink rnb vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xrnb rnb vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xrf vdd rd ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrfs ref vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrcap vss rd vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* copy A, two units each, crossed
* Each sink finger is two 5.35/14 devices in series on a cascode.
Xoap1a oadp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoap1b oadp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoap2a oadp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoap2b oadp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoacp oan vcpl oadp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xoan1a oadn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoan1b oadn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoan2a oadn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoan2b oadn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xoacn oap vcpl oadn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xsacp oap vcs sap vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsap1at sap vsink sap1a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap1bt sap vsink sap1b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap1ab sap1a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap1bb sap1b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap2at sap vsink sap2a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap2bt sap vsink sap2b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap2ab sap2a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsap2bb sap2b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsacn oan vcs san vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsan1at san vsink san1a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan1bt san vsink san1b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan1ab san1a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan1bb san1b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan2at san vsink san2a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan2bt san vsink san2b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan2ab san2a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsan2bb san2b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28

* copy B, likewise
Xobp1a obdp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobp1b obdp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobp2a obdp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobp2b obdp cgp vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobcp obn vcpl obdp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xobn1a obdn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobn1b obdn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobn2a obdn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobn2b obdn cgn vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xobcn obp vcpl obdn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.6 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xsbcp obp vcs sbp vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsbp1at sbp vsink sbp1a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp1bt sbp vsink sbp1b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp1ab sbp1a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp1bb sbp1b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp2at sbp vsink sbp2a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp2bt sbp vsink sbp2b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp2ab sbp2a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbp2bb sbp2b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbcn obn vcs sbn vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsbn1at sbn vsink sbn1a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn1bt sbn vsink sbn1b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn1ab sbn1a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn1bb sbn1b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn2at sbn vsink sbn2a vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn2bt sbn vsink sbn2b vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn2ab sbn2a vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
Xsbn2bb sbn2b vsink vss vss sky130_fd_pr__nfet_01v8 w=5.35 l=14 ad=1.5515 as=1.5515 pd=11.28 ps=11.28
.ends csha
