* Bias and reference master
.subckt ref_master imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd vss

* Master pin, 8 uA
* A common-gate pfet passes the master current from the pin to the master gate mg. Its gate is
* the pfet cascode gate vcp, one unit Vgs and a margin below vdd, and it needs about one unit Vgs
* itself, so the pin follows the supply about 0.3 V below it at every corner, not the master
* gate near 0.6 V. The 10 Mohm beside the master source then adds about 0.03 uA from vdd and
* not 0.12 uA, which read as a converter gain 1.5 % low. The cascode kicks of the start-up pull
* vcp down during the ramp, so the pin path opens with the bus.
XPIN imaster vcp mg vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Master diode, 8 uA
* gm/Id 18 keeps the saturation voltage near 0.08 V, because the vrp leg sinks on this gate
* work with their drains at vrp, 0.2 V at ss. The cascode gate vrpg is vrp plus one level shift
* at the same density, so the master drain sits at vrp and the mirror has no Vds error.
* The devices are small (157 um2) so that the gate settles in 0.15 us. Their mismatch moves
* every reference together.
XMASTER_CAS mg vrpg xm vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMASTER0 xm mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMASTER1 xm mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58

* Reference source gate vrp, 64 uA
* The pfet diode at gm/Id 5 leaves only vdd - 1.49 V at ss, so its sinks are uncascoded and
* copy the master diode eight times. Every source is a slave source with its cascode.
* vrp carries 25 slave-size gates, and this leg keeps its time constant near 0.4 us.
XVRP_SNK0 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK1 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK2 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK3 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK4 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK5 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK6 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK7 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK8 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK9 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK10 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK11 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK12 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK13 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK14 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SNK15 vrp mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XVRP_SRC0_TOP yrp vrp yrp0 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC0_BOT yrp0 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS0 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC1_TOP yrp vrp yrp1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC1_BOT yrp1 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS1 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC2_TOP yrp vrp yrp2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC2_BOT yrp2 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS2 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC3_TOP yrp vrp yrp3 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC3_BOT yrp3 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS3 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC4_TOP yrp vrp yrp4 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC4_BOT yrp4 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS4 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC5_TOP yrp vrp yrp5 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC5_BOT yrp5 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS5 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC6_TOP yrp vrp yrp6 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC6_BOT yrp6 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS6 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC7_TOP yrp vrp yrp7 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC7_BOT yrp7 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS7 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC8_TOP yrp vrp yrp8 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC8_BOT yrp8 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS8 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC9_TOP yrp vrp yrp9 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC9_BOT yrp9 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS9 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC10_TOP yrp vrp yrp10 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC10_BOT yrp10 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS10 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC11_TOP yrp vrp yrp11 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC11_BOT yrp11 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS11 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC12_TOP yrp vrp yrp12 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC12_BOT yrp12 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS12 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC13_TOP yrp vrp yrp13 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC13_BOT yrp13 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS13 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC14_TOP yrp vrp yrp14 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC14_BOT yrp14 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS14 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_SRC15_TOP yrp vrp yrp15 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_SRC15_BOT yrp15 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRP_CAS15 vrpg vrpc yrp yrp sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL0 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL1 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL2 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL3 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL4 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL5 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL6 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRP_LEVEL7 vrpg vrpg vrp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Pull vrp down while it is high
* At power-up vrp rides up with vdd, and the leg alone would slew its 100 pF for about 2 us.
* The sense source beats its load, which runs only while start is high, while vrp is still
* above its final value, so the kick never pulls vrp below it.
XVRP_SENSE vrpok vrp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVRP_SENSE_LOAD vrpok start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVRP_INV_P vrpkick vrpok vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRP_INV_N vrpkick vrpok vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRP_KICK vrp vrpkick vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Until the leg conducts, vrpg has no path of its own and is dragged below vrp, which cuts off the
* master cascode. Lift it for as long as the kick runs, which ends before the bus settles.
XVRPG_LIFT vrpg vrpok vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Detect a dead unit bus
* Every PMOS gate of the bus rides up with vdd at power-up. up rises only when vbp has fallen
* far enough for XUP_P to beat XUP_HOLD. XUP_DEAD arms the kick, because vcp sits near vdd
* whenever the bus is off and below the nfet threshold once it runs.
XUP_P up vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUP_DEAD up vcp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUP_HOLD up start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTART_INV_P start up vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTART_INV_N start up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Open the cascodes
* While start is high, the NMOS cascode gates are lifted and the PMOS ones pulled down.
* XKICK_RNC and XKICK_RN are followers, so they lift vrnc and vrn only to about one
* threshold below start.
XKICK_RPC vrpc start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_CP vcp start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_RNC vdd start vrnc vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKICK_RN vdd start vrn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKICK_CN vcn up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Fill the master gate
* The master alone charges the 20 pF on the master gate for about 0.5 us. Current is added only while
* XFILL_N, one master device, carries less than XFILL_P, so the fill stops about 0.1 V below the
* final value. An overshoot would cost much more, because the sinks run at gm/Id 18.
XFILL_P vmlow up vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFILL_N vmlow mg vss vss sky130_fd_pr__nfet_01v8 W=28 L=5.6 ad=8.12 as=8.12 pd=56.58 ps=56.58
XFILLB_P fillb vmlow vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFILLB_N fillb vmlow vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKICK_MASTER mg fillb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Speed up vbn
* Its 4 uA feed takes about 1 us to charge the 5 pF of unit gates on vbn, and the detector waits for it.
XFAST_BN vbn up vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Speed up vbp
* Extra sinks on vbn join the vbp diode while start is high. They take their current from the
* chain itself, so they cannot pull vbp down on a dead bus and fool the detector.
XFAST_BPS fbp start vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFAST_BP vbp vbn fbp vss sky130_fd_pr__nfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Reference sink gate vrn, 16 uA
XVRN_SRC0_TOP yrn vrp yrn0 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_SRC0_BOT yrn0 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_CASP0 vrn vrpc yrn yrn sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRN_SRC1_TOP yrn vrp yrn1 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_SRC1_BOT yrn1 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_CASP1 vrn vrpc yrn yrn sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRN_SRC2_TOP yrn vrp yrn2 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_SRC2_BOT yrn2 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_CASP2 vrn vrpc yrn yrn sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRN_SRC3_TOP yrn vrp yrn3 vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_SRC3_BOT yrn3 vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVRN_CASP3 vrn vrpc yrn yrn sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVRN_CAS0 vrn vrnc xrn vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XVRN_SNK0_TOP xrn vrn xrn0 vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_SNK0_BOT xrn0 vrn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_CAS1 vrn vrnc xrn vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XVRN_SNK1_TOP xrn vrn xrn1 vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_SNK1_BOT xrn1 vrn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_CAS2 vrn vrnc xrn vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XVRN_SNK2_TOP xrn vrn xrn2 vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_SNK2_BOT xrn2 vrn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_CAS3 vrn vrnc xrn vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XVRN_SNK3_TOP xrn vrn xrn3 vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58
XVRN_SNK3_BOT xrn3 vrn vss vss sky130_fd_pr__nfet_01v8 W=7.5 L=17 ad=2.175 as=2.175 pd=15.58 ps=15.58

* Unit sink gate vbn, four units at 1 uA
* Keep every unit a separate W=1 device, because one wide device mirrors 20% off the W=1 units.
XVBN_CASP vbn vrpc yvbn yvbn sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVBN_SRC_TOP yvbn vrp ybn vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVBN_SRC_BOT ybn vrp vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XVBN_CAS0 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO0 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS1 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO1 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS2 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO2 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_CAS3 vbn vcn xbn vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVBN_DIO3 xbn vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Top up vcn
* This always-on leak carries 0.54 uA (tt) to 0.73 uA (ff) into the vcn diode, about a third of
* its current. vcn was set with it in place, so it stays.
XSTART vcn vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
* The L=20 diodes hold the slave sink drain near 0.42 V, 0.2 V above its saturation voltage.
* Four units at 1 uA keep vrnc stiff against the cascode kicks when the pairs switch.
XVRNC_SRC0 yrnc0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_CAS0 vrnc vcp yrnc0 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_SRC1 yrnc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_CAS1 vrnc vcp yrnc1 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_SRC2 yrnc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_CAS2 vrnc vcp yrnc2 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_SRC3 yrnc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVRNC_CAS3 vrnc vcp yrnc3 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pairs kick vrnc through their cascodes when they switch, so it is decoupled.
XVRNC_CAP vrnc vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
XVRNC_DIO0 vrnc vrnc vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVRNC_DIO1 vrnc vrnc vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVRNC_DIO2 vrnc vrnc vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XVRNC_DIO3 vrnc vrnc vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Reference cascode gate vrpc
* The feeds sit on the master gate without a cascode, because vrpc falls to 0.22 V at ss.
* The L=4 diodes hold the slave source drain 0.41 (ss) to 0.50 V (ff) below vdd.
XVRPC_SNK0 vrpc mg vss vss sky130_fd_pr__nfet_01v8 W=7 L=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
XVRPC_SNK1 vrpc mg vss vss sky130_fd_pr__nfet_01v8 W=7 L=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
XVRPC_SNK2 vrpc mg vss vss sky130_fd_pr__nfet_01v8 W=7 L=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
XVRPC_SNK3 vrpc mg vss vss sky130_fd_pr__nfet_01v8 W=7 L=5.6 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Decoupled to vdd like vrnc to vss, which also holds it at vdd at power-up.
XVRPC_CAP vdd vrpc sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
XVRPC_DIO0 vrpc vrpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRPC_DIO1 vrpc vrpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRPC_DIO2 vrpc vrpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVRPC_DIO3 vrpc vrpc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
