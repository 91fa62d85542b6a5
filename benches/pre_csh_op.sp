pre_csh operating point, tracking at zero input
* The bias bus comes from ref_master, as in pre_csh_settle, and the copies sit on dummy receivers.

* supply, with the pre_csh on its own source
Vdd vdd 0 {vdd}
Vspre vdd vpre 0

* make the bias bus in ref_master from the 8 uA master current
Imas vdd imaster 8u
Rmas vdd imaster 10meg
Xref imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd 0 ref_master

* hold the track state, clk_t high and clk_h low
Vp2 p2 0 {vdd}
Vp2d p2d 0 {vdd}
Vp1 p1 0 0
Vp1d p1d 0 0

* sensor at zero input
Rsp inp 0 10meg
Rsn inn 0 10meg

* device under test, copies on dummy receivers
Xpre inp inn pap pan pbp pbn p2 p2d p1 p1d vbn vcn vbp vcp vpre 0 pre_csh
Xra pap pan vdd vbn vcn vbp vcp vdd 0 dummy_rx
Xrb pbp pbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

.control
set num_threads=1
op
echo "pre_csh_op: operating point done"

* currents per side, in uA
let holder_ua = 1e6*@m.xpre.xhp.msky130_fd_pr__pfet_01v8[id]
let copy_sink_ua = 1e6*@m.xpre.xsatp.msky130_fd_pr__nfet_01v8[id]
let input_sink_ua = 1e6*@m.xpre.xinp.msky130_fd_pr__nfet_01v8[id]
let conveyor_ua = 1e6*@m.xpre.xcvp.msky130_fd_pr__nfet_01v8[id]
let supply_ua = 1e6*i(vspre)
print holder_ua copy_sink_ua input_sink_ua conveyor_ua supply_ua

* bias gates and regulated node, in V
let vbl = v(xpre.vbl)
let vcpl = v(xpre.vcpl)
let vsink = v(xpre.vsink)
let common_gate = v(xpre.cm)
let holder_gate = v(xpre.gtp)
let regulated = v(xpre.xp)
print vbl vcpl vsink common_gate holder_gate regulated

* start-up detectors and kick, all low in normal operation
let detector_sink = v(xpre.ba)
let detector_common = v(xpre.bc)
let kick = v(xpre.kick)
print detector_sink detector_common kick
.endc
.end
