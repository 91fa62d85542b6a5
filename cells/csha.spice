* current sample/hold amplifier, gain two
.subckt csha ip in oap oan obp obn clk_s clk_sd clk_h clk_hd vbn vcn vbp vcp vdd vss

* make local clock complements
Xisp clk_sb clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xisn clk_sb clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xidbp clk_sdb clk_sd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xidbn clk_sdb clk_sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable the dummy only in the gaps
Xnop1 nor1 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnop2 nor2 clk_sd nor1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnop3 en clk_h nor2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xnon1 en clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 en clk_sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon3 en clk_h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdummy ip in en vbn vcn vbp vcp vdd vss dummy_rx

* connect the lines from the rise of clk_s to the fall of clk_sd
Xiap ip clk_s xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xian in clk_s xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinp ip clk_sd xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinn in clk_sd xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias the unit gates and cascodes
* vsn is the gate of an nfet unit at 6 uA and ref that of a pfet unit at the same current.
Xvsp vspd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvspc vsn vcp vspd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvsna vsn vsn vsnm1 vss sky130_fd_pr__nfet_01v8 w=2.67 l=20 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
Xvsnb vsnm1 vsn vsnm2 vss sky130_fd_pr__nfet_01v8 w=2.67 l=20 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
Xvsnc vsnm2 vsn vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=20 ad=0.7743 as=0.7743 pd=5.92 ps=5.92
Xvcnp vcnd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcnpc vcasn vcp vcnd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvcn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xvcpn vcpd vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvcpnc vcasp vcn vcpd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvcp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* decouple the cascode gates, which the common-mode signal of every cascode source reaches
Xdcp vcasp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xdcn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* make the common-mode reference from one unit pair
* Narrower or stacked copies missed the unit current by 2 to 8 %, with body effect in the
* stacks, so the replica repeats the unit geometry and current exactly.
Xrp1 rpd ref vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xrpc ref vcasp rpd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xrcn ref vcasn rnd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrn1 rnd vsn rnm1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrn2 rnm1 vsn rnm2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrn3 rnm2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* sink the input bias, one nfet unit per side
* An nfet unit is three W=16 L=20 devices in series (960 um2, gm/Id near 5), because the kit's
* models stop at L=20.
* The common-mode loop sets the shared gate, so no actuator sits on the input node.
Xsipa sipd cm sipm1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsipb sipm1 cm sipm2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsipc sipm2 cm vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsicp xp vcasn sipd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsina sind cm sinm1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsinb sinm1 cm sinm2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsinc sinm2 cm vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsicn xn vcasn sind vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcmfb gp gn ref cm clk_sd vdd vss cmfb

* hold cm at vsn in the operating point
* The pfet is off in operation, and it only defines the node while the loop switch is open.
Xcmr cm vsn vsn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* return the conveyor's quiescent current through a static sink
* A unit stacked to five lengths carries 3/5 of the unit current, close to the conveyor's
* quiescent current, so the input sink carries the holder's current and cm rests near vsn.
Xstp1 stpd vsn stpm1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstp2 stpm1 vsn stpm2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstp3 stpm2 vsn stpm3 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstp4 stpm3 vsn stpm4 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstp5 stpm4 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstcp xp vcasn stpd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xstn1 stnd vsn stnm1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstn2 stnm1 vsn stnm2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstn3 stnm2 vsn stnm3 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstn4 stnm3 vsn stnm4 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstn5 stnm4 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xstcn xn vcasn stnd vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58


* hold the gates, one pfet unit each
* A unit is W=21 L=14 (294 um2) at about 6.4 uA and gm/Id 6. At 600 um2 the five units on a
* gate left the sample loop either under 45 degrees or too slow, so this is the stage 1 size.
Xhp hdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xhcp hop vcasp hdp vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xhn hdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xhcn hon vcasp hdn vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* steer the holder currents to ground while holding
* The holders are on the input from the rise of clk_s to the fall of clk_sd.
Xhsp hop clk_s xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhsn hon clk_s xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhtp hop clk_sd xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhtn hon clk_sd xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhdp hop clk_sb hmp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhdn hon clk_sb hmn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhep hmp clk_sdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xhen hmn clk_sdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regulate the input node at the comparator's input diode density
Xbop bcp xp vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xblp blp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xblcp bcp vcp blp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbon bcn xn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbln bln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xblcn bcn vcp bln vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* convey the input error from the supply
Xcvp vdd bcp xp vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcvn vdd bcn xn vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58


* follow the booster output down to the driver gate
* Booster, conveyor, follower and pull-down close a translinear loop, so the pull-down carries
* the conveyor current times a fixed ratio of about 5.5, which is the loop's current gain.
Xfp vdd bcp sp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfsp sp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfn vdd bcn sn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfsn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull the loop output down while the holders are on the input
* The series device limits the pull-down near 40 uA. Unlimited, it drove the held gate past its
* target after an opposite full-scale sample, and the 21 uA pull-up could not bring it back in time.
Xpdp ap sp pdsp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpd1p pdsl clk_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpd2p pdsl clk_sd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xplp pdsp vbn pdsl vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xpdn an sn pdsn vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xpd1n pdnl clk_s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpd2n pdnl clk_sd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpln pdsn vbn pdnl vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pull it up with a static source
* The 21 uA sets the loop gain with the translinear ratio, and it is the largest loop current.
Xpup pusp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xpucp pucp vcp pusp vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xpe1p ap clk_sb pucp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpe2p ap clk_sdb pucp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpun pusn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xpucn pucn vcp pusn vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xpe1n an clk_sb pucn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpe2n an clk_sdb pucn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park the loop outputs on the reference while the holders are off the input
Xkap ap clk_sb kp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkbp kp clk_sdb ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkan an clk_sb kn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xkbn kn clk_sdb ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sample the holder gates
Xswp ap clk_s gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswn an clk_s gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsdp gp clk_sb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsdn gn clk_sb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tie the held gates to the reference in the operating point only
* The pfets are off for any held value, because their gates sit at the lower of the two terminals.
Xgrp gp ref ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgrn gn ref ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy to A, two units per side, crossed
* Each copy cascode is twice the holder cascode, so the units see the holder's drain voltage.
Xoap1 oadp gp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xoap2 oadp gp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xoacp oan vcasp oadp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xoan1 oadn gn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xoan2 oadn gn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xoacn oap vcasp oadn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xsap1a sadp vsn sap1m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsap1b sap1m1 vsn sap1m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsap1c sap1m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsap2a sadp vsn sap2m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsap2b sap2m1 vsn sap2m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsap2c sap2m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsacp oan vcasn sadp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsan1a sadn vsn san1m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsan1b san1m1 vsn san1m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsan1c san1m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsan2a sadn vsn san2m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsan2b san2m1 vsn san2m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsan2c san2m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsacn oap vcasn sadn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* copy to B, likewise
Xobp1 obdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xobp2 obdp gp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xobcp obn vcasp obdp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xobn1 obdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xobn2 obdn gn vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=14 ad=6.09 as=6.09 pd=42.58 ps=42.58
Xobcn obp vcasp obdn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
Xsbp1a sbdp vsn sbp1m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbp1b sbp1m1 vsn sbp1m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbp1c sbp1m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbp2a sbdp vsn sbp2m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbp2b sbp2m1 vsn sbp2m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbp2c sbp2m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbcp obn vcasn sbdp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsbn1a sbdn vsn sbn1m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbn1b sbn1m1 vsn sbn1m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbn1c sbn1m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbn2a sbdn vsn sbn2m1 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbn2b sbn2m1 vsn sbn2m2 vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbn2c sbn2m2 vsn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsbcn obp vcasn sbdn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends csha
