* current pre-sample/hold, two unity copies
.subckt pre_csh inp inn oap oan obp obn clk_t clk_td clk_h clk_hd vbn vcn vbp vcp vdd vss

* make the local clock complement
Xisp clk_tb clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisn clk_tb clk_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* make the long-channel pfet gate, 1 uA per W=2 L=8
Xlbs lbd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlbc vbl vcn lbd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlbd vbl vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* make the output cascode gates
* The long pfet diode sits low enough to leave the matched units about 0.4 V of drain headroom at
* ss, where it rests near ground.
Xcps cpd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcpc vcpl vcn cpd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcpd vcpl vcpl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcns vcs vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcnd vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make the sink gate from half a sink
* Four stacks of the eighth-sink width at 4 uA, so the gate recovers within 1 us from the bump
* that the copy sinks couple in when they leave triode at start-up. Wider devices fall into
* other model bins and move the gate by 35 mV.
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
Xdcn bc cm vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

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
* Each pump is a plain pfet of 10 to 25 uA, switched by the inverted detector, so the pumps
* put no load on vbp. A pump stops when its detector falls, 60 to 100 mV short of the final
* value, and the overshoot in the detector delay takes up most of the rest.
Xpai pan ba vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpan pan ba vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpvs vsink pan vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpci pcn bc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpcn pcn bc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpcs cm pcn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* make the damper gate from a replica on the regulated voltage
* Six narrow devices in series set 0.44 to 0.55 V of overdrive at 1 uA. At ss the source saturates
* near the supply, which still leaves 0.3 V, because the regulated node sits near 0.6 V.
Xdms vdamp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdm1 vdamp vdamp dm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdm2 dm1 vdamp dm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdm3 dm2 vdamp dm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdm4 dm3 vdamp dm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdm5 dm4 vdamp dm5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdm6 dm5 vdamp vx vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdmx vx vx vss vss sky130_fd_pr__nfet_01v8 w=5.3 l=1 ad=1.537 as=1.537 pd=11.18 ps=11.18

* damp the input resonance, about 2 kohm
Xdpp inp vdamp xp vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
Xdpn inn vdamp xn vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* sink the input bias, common mode on the gate
* 400 um2 at gm/Id 6. The regulated node sits 0.5 to 0.6 V up, too low for a cascode, and the
* sink needs none because its drain does not move.
Xinp xp cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xinn xn cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The holder gates are valid in both phases, so the common-mode loop runs continuously.
Xcmfb gtp gtn ref cm vdd vdd vss cmfb
* slow the common-mode correction, about 13 pF on the sink gates
* The short sense copies in cmfb do not follow the square law of the long units, so a full-scale
* step moves the sensed common mode a little. A slow correction keeps that from moving the
* held value within a sample, and it raises the common-mode margin to about 50 degrees.
Xcmc vss cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcmd vss cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcme vss cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcmf vss cm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* boost, gm/Id near 20, long-channel load
Xbop bcp xp vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xblp bcp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xbon bcn xn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbln bcn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* convey, about 6.5 uA, most of it from a large static source
* The conveyor then stays on through a full-scale step, so the input stays regulated while the
* loop slews and the sensor capacitance takes no charge.
Xcvp dp bcp xp vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcvn dn bcn xn vss sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcsp dp vbl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcsn dn vbl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sense the rest in a level-shifted diode, about 1 uA
* A plain pfet diode would leave the conveyor in triode at ss, so the diode gate sits one nfet
* Vgs below the drain. Small gates on the shifted node keep this local loop well damped.
Xsep dp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlsp dp dp kp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlbp kp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsen dn kn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlsn dn dn kn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlbn kn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fold with a current gain of four
* The loop output follows the held gates down to 0.2 V at ss, where a biased cascode does not fit.
* The mirror runs in weak inversion and a stacked replica holds its drain near 0.09 V, which
* still saturates it and gives 60 to 68 dB of loop gain.
Xsmp fp kp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfdp fp fp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfmp fmp fp vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xfcp ap vfc fmp vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
Xsmn fn kn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfdn fn fn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfmn fmn fn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xfcn an vfc fmn vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
Xfrs vfc vbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfrt vfc vfc vfm vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xfrb vfm vfc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass the static excess to the loop output when the sense diode cuts off
* A replica of the sense branch puts the overflow gate one weak pfet Vsg below the normal drain
* voltage, so the overflow carries 0.1 uA in normal operation and takes the whole excess when the
* conveyor falls below its static source on a large step.
Xors ord ork vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xorl ord ord ork vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xorb ork vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xorg og og ord vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xori og vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xofp ap og dp vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xofn an og dn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source the loop output bias
Xapp apd vbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xacp ap vcpl apd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xapn and vbl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xacn an vcpl and vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* close the loop except when clk_t and clk_h are both high
* That state never occurs in the converter, so the loop runs in both phases and the loop-gain
* bench can open it here.
Xlnp1 loop clk_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnp2 loop clk_h vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn1 loop clk_t lnm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlnn2 lnm clk_h vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xclp ap loop gtp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcln an loop gtn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold, one unit of 128 um2 at gm/Id 5.6 and 8 uA
* The holder stays on the input node in both phases and its gate tracks continuously, so the
* input node stays regulated in hold.
Xhp hdp gtp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xhcp xp vcpl hdp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xhn hdn gtn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xhcn xn vcpl hdn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xctp gtp vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26
Xctn gtn vdd sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* stand in for the copy gates while holding
* The holder gate then carries the same capacitance in both phases, so the loop keeps one
* crossover. The stand-in rejoins just after the sampling instant, and the loop absorbs the
* charge it brings during the hold.
Xdsp gtp clk_tb cdp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdsn gtn clk_tb cdn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcdp cdp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcdn cdn vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sample the copy gates at the fall of clk_t
Xswp gtp clk_t gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdp gp clk_tb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xswn gtn clk_t gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdn gn clk_tb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make the common-mode reference, half an output copy
* Same finger width and bin as the units, so the reference gate carries exactly the sink current.
* A follower closes the replica, because a plain diode would leave its sink in triode at the
* low gate voltage of the units.
Xrp rpd ref vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=8.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xrpc rd vcpl rpd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xrnc rd vcs rnt vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrnt rnt vsink rnb vss sky130_fd_pr__nfet_01v8 w=7.5 l=14 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xrnb rnb vsink vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=14 ad=2.175 as=2.175 pd=15.58 ps=15.58
Xrf vdd rd ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrfs ref vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrcap vss rd vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* copy A, crossed, unit and sink as the holder
* Each sink is two 15/14 devices in series, 420 um2 at gm/Id 5.4, cascoded for 0.6 to 1.05 V lines.
Xoap oadp gp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xoacp oan vcpl oadp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xoan oadn gn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xoacn oap vcpl oadn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xsacp oap vcs satp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsatp satp vsink sabp vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xsabp sabp vsink vss vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xsacn oan vcs satn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsatn satn vsink sabn vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xsabn sabn vsink vss vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58

* copy B, crossed
Xobp obdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xobcp obn vcpl obdp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xobn obdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xobcn obp vcpl obdn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.6 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xsbcp obp vcs sbtp vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbtp sbtp vsink sbbp vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xsbbp sbbp vsink vss vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xsbcn obn vcs sbtn vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsbtn sbtn vsink sbbn vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xsbbn sbbn vsink vss vss sky130_fd_pr__nfet_01v8 w=15 l=14 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends pre_csh
