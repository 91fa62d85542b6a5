* FS/2 reference pair
.subckt ref_slave op on d db vrp vrpc vrn vrnc vdd vss params: size=1

* Sink, 4 uA
* size is the gate area against stage 1, and both W and L scale with its root to keep the density.
* Two halves in series make W/L = 7.5/34 (gm/Id 4.97 at tt) on 255 um2 at size 1.
XSNK_TOP xs vrn xsm vss sky130_fd_pr__nfet_01v8 W={7.5*sqrt(size)} L={17*sqrt(size)} ad={0.29*7.5*sqrt(size)} as={0.29*7.5*sqrt(size)} pd={2*(7.5*sqrt(size)+0.29)} ps={2*(7.5*sqrt(size)+0.29)}
XSNK_BOT xsm vrn vss vss sky130_fd_pr__nfet_01v8 W={7.5*sqrt(size)} L={17*sqrt(size)} ad={0.29*7.5*sqrt(size)} as={0.29*7.5*sqrt(size)} pd={2*(7.5*sqrt(size)+0.29)} ps={2*(7.5*sqrt(size)+0.29)}
* gm/Id 21
XSNK_CAS sn vrnc xs vss sky130_fd_pr__nfet_01v8 W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Source, 4 uA
* Two halves in series make W/L = 24/32 (gm/Id 4.9 at tt) on 768 um2 at size 1.
XSRC_TOP ys vrp ysm vdd sky130_fd_pr__pfet_01v8 W={24*sqrt(size)} L={16*sqrt(size)} ad={0.29*24*sqrt(size)} as={0.29*24*sqrt(size)} pd={2*(24*sqrt(size)+0.29)} ps={2*(24*sqrt(size)+0.29)}
XSRC_BOT ysm vrp vdd vdd sky130_fd_pr__pfet_01v8 W={24*sqrt(size)} L={16*sqrt(size)} ad={0.29*24*sqrt(size)} as={0.29*24*sqrt(size)} pd={2*(24*sqrt(size)+0.29)} ps={2*(24*sqrt(size)+0.29)}
* gm/Id 17, in a well of its own tied to its source
* Without body effect its |Vgs| stays near 1.06 V at ss, which keeps vrpc 0.2 V above vss there.
XSRC_CAS sp vrpc ys ys sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Steer the sink, d high puts it on op
XSNK_OP op d sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNK_ON on db sn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer the source, d high puts it on on
XSRC_OP op d sp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRC_ON on db sp vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
