* FS/2 reference pair
.subckt ref_slave op on d db vrp vrpc vrn vrnc vdd vss

* Gate convention from ref_master, 4 uA each:
* vrn drives an nfet W=32 L=16 with its source at vss, vrnc its nfet cascode W=4 L=1.
* vrp drives a pfet W=48 L=12 with its source at vdd, vrpc its pfet cascode W=8 L=1.
* The main devices run at the unit current density and gm/Id of 14 (nfet) and 10 (pfet) per volt.
* With 3.36 and 5.86 mV um they match to 0.21% (sink) and 0.25% (source) at 1 sigma per device,
* so an A/B pair differs by about 0.3% and 0.36%, short of 0.05%. That would need about 40 times the area.

* Sink
XSNK xs vrn vss vss sky130_fd_pr__nfet_01v8 W=32 L=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
XSNK_CAS sn vrnc xs vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Source
XSRC ys vrp vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSRC_CAS sp vrpc ys vdd sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Steer the sink, d high puts it on op
* Minimum-size switches keep the charge on sn small, so the line settles in about 6 ns.
XSNK_OP op d sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK_ON on db sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer the source, d high puts it on on
XSRC_OP op d sp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRC_ON on db sp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
