common-mode loop gain of pre_csh and csha
* The sampling switch of each device under test is held open by its clock and bridged by a
* 0 V source, which closes the loop at dc and is the break point. Every common-mode path,
* the cmfb through its actuators and the sample loop itself, crosses that point. The test signal
* is common mode. Two ac runs inject a voltage
* in that source and then a current at the gate node, and the loop gain is combined from both
* (Middlebrook's general result), because the loop output is a current source and neither
* injection alone is accurate there. Leaving out the switch resistance drops the zero it makes
* with the gate capacitance, so the margin here is pessimistic.

* supply
Vdd vdd 0 {vdd}

* generate the bias bus from unit devices, five in parallel at 5 uA to stiffen the lines
Ibn vdd vbn 5u
Rbn vdd vbn 10meg
Xbn nbc vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbnc vbn vcn nbc 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Icn vdd vcn 5u
Rcn vdd vcn 10meg
Xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=16 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp vbp 0 5u
Rbp vbp 0 10meg
Xbp pbc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbpc vbp vcp pbc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Icp vcp 0 5u
Rcp vcp 0 10meg
Xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decouple the bus as a bias generator would
Cbn vbn 0 2p
Ccn vcn 0 2p
Cbp vbp vdd 2p
Ccp vcp vdd 2p

* hold the clocks at the sample state through 100 ohm, with the sampling switches open
Vhi hi 0 {vdd}
Rhi hi on 100
Vlo lo 0 0
Rlo lo off 100

* sensor at zero input, 10 Mohm and 5 pF per side
Rsp inp 0 10meg
Rsn inn 0 10meg
Csp inp 0 5p
Csn inn 0 5p

* pre_csh under test, its loop switch opened by clk_t and clk_h both high, copies on dummy receivers
Xpre inp inn pap pan pbp pbn on off on off vbn vcn vbp vcp vdd 0 pre_csh
Cwpa pap 0 20f
Cwna pan 0 20f
Cwpb pbp 0 20f
Cwnb pbn 0 20f
Xpra pap pan on vbn vcn vbp vcp vdd 0 dummy_rx
Xprb pbp pbn on vbn vcn vbp vcp vdd 0 dummy_rx

* sender for the csha, a tracking pre_csh at zero input
Rqp sip 0 10meg
Rqn sin 0 10meg
Cqp sip 0 5p
Cqn sin 0 5p
Xsend sip sin sap san sbp sbn on on off off vbn vcn vbp vcp vdd 0 pre_csh
Cwsa sap 0 20f
Cwsn san 0 20f
Cwsb sbp 0 20f
Cwsc sbn 0 20f
Xsdb sbp sbn on vbn vcn vbp vcp vdd 0 dummy_rx

* csha under test, copies on dummy receivers
Xcsha sap san oap oan obp obn off on off off vbn vcn vbp vcp vdd 0 csha
Cwoa oap 0 20f
Cwob oan 0 20f
Cwoc obp 0 20f
Cwod obn 0 20f
Xcra oap oan on vbn vcn vbp vcp vdd 0 dummy_rx
Xcrb obp obn on vbn vcn vbp vcp vdd 0 dummy_rx

* bridge the open switches, both sides alike for a common-mode test
Vtpp xpre.gtp xpre.ap dc 0 ac 1
Vtpn xpre.gtn xpre.an dc 0 ac 1
Itpp 0 xpre.gtp dc 0 ac 0
Itpn 0 xpre.gtn dc 0 ac 0
Vtcp xcsha.gp xcsha.ap dc 0 ac 1
Vtcn xcsha.gn xcsha.an dc 0 ac 1
Itcp 0 xcsha.gp dc 0 ac 0
Itcn 0 xcsha.gn dc 0 ac 0

.control
set num_threads=1
save all
op
echo "cm_loop: operating point"
print v(xpre.gp) v(xpre.xp) v(xcsha.gp) v(xcsha.xp) v(sap)
ac dec 40 1k 1g
alter @vtpp[acmag] = 0
alter @vtpn[acmag] = 0
alter @vtcp[acmag] = 0
alter @vtcn[acmag] = 0
alter @itpp[acmag] = 1
alter @itpn[acmag] = 1
alter @itcp[acmag] = 1
alter @itcn[acmag] = 1
ac dec 40 1k 1g
echo "cm_loop: ac sweeps done"

* combine the voltage and current injections
let tvpre = -ac1.v(xpre.ap)/ac1.v(xpre.gtp)
let tipre = ac2.vtpp#branch/(1 - ac2.vtpp#branch)
let tpre = (tvpre*tipre - 1)/(tvpre + tipre + 2)
let tvcsha = -ac1.v(xcsha.ap)/ac1.v(xcsha.gp)
let ticsha = ac2.vtcp#branch/(1 - ac2.vtcp#branch)
let tcsha = (tvcsha*ticsha - 1)/(tvcsha + ticsha + 2)
let gpre = db(tpre)
let gcsha = db(tcsha)
let ppre = 180*cph(tpre)/pi
let pcsha = 180*cph(tcsha)/pi
meas ac pre_dc_gain_db find gpre at=1k
meas ac csha_dc_gain_db find gcsha at=1k
meas ac pre_ugf_hz when gpre=0 fall=1
meas ac csha_ugf_hz when gcsha=0 fall=1
meas ac pre_phase find ppre when gpre=0 fall=1
meas ac csha_phase find pcsha when gcsha=0 fall=1
let pre_cm_pm_deg = 180 + pre_phase
let csha_cm_pm_deg = 180 + csha_phase
print pre_cm_pm_deg csha_cm_pm_deg

* report the worse of the two
if pre_cm_pm_deg < csha_cm_pm_deg
  let phase_margin_deg = pre_cm_pm_deg
else
  let phase_margin_deg = csha_cm_pm_deg
end
print phase_margin_deg
.endc
.end
