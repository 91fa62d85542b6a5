pre_csh held current after like and opposite full-scale samples
* Each input value starts 100 ns into p1, as in dc_codes, and is sampled at the next fall of p2.
* Copy A is averaged near the end of the following p1 and compared with the input.

* supply, with the pre_csh on its own source
Vdd vdd 0 {vdd}
Vspre vdd vpre 0

* make the bias bus in ref_master from the 8 uA master current
Imas vdd imaster 8u
Rmas vdd imaster 10meg
Xref imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd 0 ref_master
Cbn vbn 0 2p
Ccn vcn 0 2p
Cbp vbp vdd 2p
Ccp vcp vdd 2p

* drive the two phases and their delayed copies through 100 ohm
Vphi1 phi1 0 pulse(0 {vdd} 0 1n 1n 224n 500n)
Rp1 phi1 p1 100
Vphi1d phi1d 0 pulse(0 {vdd} 10n 1n 1n 224n 500n)
Rp1d phi1d p1d 100
Vphi2 phi2 0 pulse(0 {vdd} 250n 1n 1n 224n 500n)
Rp2 phi2 p2 100
Vphi2d phi2d 0 pulse(0 {vdd} 260n 1n 1n 224n 500n)
Rp2d phi2d p2d 100
Cp1 p1 0 20f
Cp1d p1d 0 20f
Cp2 p2 0 20f
Cp2d p2d 0 20f

* sensor, one current source per side with 10 Mohm and 5 pF
* samples 6 to 15: +FS, +FS, -FS, +FS, -FS, -FS, +FS, 0, +FS/2, -FS/2
Isp 0 inp pwl(0 0 3100n 0 3101n 4u 3600n 4u 3601n 4u 4100n 4u 4101n -4u
+ 4600n -4u 4601n 4u 5100n 4u 5101n -4u 5600n -4u 5601n -4u 6100n -4u 6101n 4u 6600n 4u 6601n
+ 0u 7100n 0u 7101n 2u 7600n 2u 7601n -2u)
Isn 0 inn pwl(0 0 3100n 0 3101n -4u 3600n -4u 3601n -4u 4100n -4u 4101n 4u
+ 4600n 4u 4601n -4u 5100n -4u 5101n 4u 5600n 4u 5601n 4u 6100n 4u 6101n -4u 6600n -4u 6601n
+ 0u 7100n 0u 7101n -2u 7600n -2u 7601n 2u)
Rsp inp 0 10meg
Rsn inn 0 10meg
Csp inp 0 5p
Csn inn 0 5p

* device under test, tracking on p2
Xpre inp inn pap pan pbp pbn p2 p2d p1 p1d vbn vcn vbp vcp vpre 0 pre_csh

* copies through 0 V sources to dummy receivers
Vmap pap lap 0
Vman pan lan 0
Vmbp pbp lbp 0
Vmbn pbn lbn 0
Cwap lap 0 20f
Cwan lan 0 20f
Cwbp lbp 0 20f
Cwbn lbn 0 20f
Xra lap lan vdd vbn vcn vbp vcp vdd 0 dummy_rx
Xrb lbp lbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

.option method=gear

.control
set num_threads=1
save i(vmap) i(vman) i(vmbp) i(vmbn) i(vspre) v(pap) v(pan) v(inp) v(inn) v(xpre.xp)
tran 1n 8300n 0 2n
echo "pre_csh_settle: transient done"

* held copy A against the input, in percent of the 8 uA full scale
meas tran ap0 avg i(vmap) from=3650n to=3720n
meas tran an0 avg i(vman) from=3650n to=3720n
meas tran bp0 avg i(vmbp) from=3650n to=3720n
meas tran bn0 avg i(vmbn) from=3650n to=3720n
meas tran ap1 avg i(vmap) from=4150n to=4220n
meas tran an1 avg i(vman) from=4150n to=4220n
meas tran bp1 avg i(vmbp) from=4150n to=4220n
meas tran bn1 avg i(vmbn) from=4150n to=4220n
meas tran ap2 avg i(vmap) from=4650n to=4720n
meas tran an2 avg i(vman) from=4650n to=4720n
meas tran bp2 avg i(vmbp) from=4650n to=4720n
meas tran bn2 avg i(vmbn) from=4650n to=4720n
meas tran ap3 avg i(vmap) from=5150n to=5220n
meas tran an3 avg i(vman) from=5150n to=5220n
meas tran bp3 avg i(vmbp) from=5150n to=5220n
meas tran bn3 avg i(vmbn) from=5150n to=5220n
meas tran ap4 avg i(vmap) from=5650n to=5720n
meas tran an4 avg i(vman) from=5650n to=5720n
meas tran bp4 avg i(vmbp) from=5650n to=5720n
meas tran bn4 avg i(vmbn) from=5650n to=5720n
meas tran ap5 avg i(vmap) from=6150n to=6220n
meas tran an5 avg i(vman) from=6150n to=6220n
meas tran bp5 avg i(vmbp) from=6150n to=6220n
meas tran bn5 avg i(vmbn) from=6150n to=6220n
meas tran ap6 avg i(vmap) from=6650n to=6720n
meas tran an6 avg i(vman) from=6650n to=6720n
meas tran bp6 avg i(vmbp) from=6650n to=6720n
meas tran bn6 avg i(vmbn) from=6650n to=6720n
meas tran ap7 avg i(vmap) from=7150n to=7220n
meas tran an7 avg i(vman) from=7150n to=7220n
meas tran bp7 avg i(vmbp) from=7150n to=7220n
meas tran bn7 avg i(vmbn) from=7150n to=7220n
meas tran ap8 avg i(vmap) from=7650n to=7720n
meas tran an8 avg i(vman) from=7650n to=7720n
meas tran bp8 avg i(vmbp) from=7650n to=7720n
meas tran bn8 avg i(vmbn) from=7650n to=7720n
meas tran ap9 avg i(vmap) from=8150n to=8220n
meas tran an9 avg i(vman) from=8150n to=8220n
meas tran bp9 avg i(vmbp) from=8150n to=8220n
meas tran bn9 avg i(vmbn) from=8150n to=8220n

* name the cases
let like_pos_err_pct = 100*(ap1 - an1 - 8u)/8u
let opposite_neg_err_pct = 100*(ap2 - an2 - -8u)/8u
let opposite_pos_err_pct = 100*(ap3 - an3 - 8u)/8u
let like_neg_err_pct = 100*(ap5 - an5 - -8u)/8u
let opposite_pos2_err_pct = 100*(ap6 - an6 - 8u)/8u
let half_pos_err_pct = 100*(ap8 - an8 - 4u)/8u
let half_neg_err_pct = 100*(ap9 - an9 - -4u)/8u
let zero_offset_na = 1e9*(ap7 - an7)
let copy_ab_na = 1e9*(ap7 - an7 - bp7 + bn7)
let line_common_na = 1e9*(ap7 + an7)/2
let worst_err_pct = max(max(max(abs(like_pos_err_pct), abs(like_neg_err_pct)), max(abs(opposite_pos_err_pct), abs(opposite_neg_err_pct))), abs(opposite_pos2_err_pct))
print like_pos_err_pct like_neg_err_pct opposite_pos_err_pct opposite_neg_err_pct opposite_pos2_err_pct
print half_pos_err_pct half_neg_err_pct worst_err_pct zero_offset_na copy_ab_na line_common_na

* supply current over six periods of conversion
meas tran supply avg i(vspre) from=4000n to=7000n
let pre_supply_ua = 1e6*supply
print pre_supply_ua

* line and pin voltages
meas tran line_min min v(pap) from=3000n to=8300n
meas tran line_max max v(pap) from=3000n to=8300n
meas tran pin_min min v(inp) from=3000n to=8300n
meas tran pin_max max v(inp) from=3000n to=8300n

* damper resistance at +FS and -FS per side, late in the second of two like inputs
let drop = v(inp) - v(xpre.xp)
meas tran drop_pos avg drop from=3900n to=3970n
meas tran drop_neg avg drop from=5900n to=5970n
let damper_pos_ohm = drop_pos/4u
let damper_neg_ohm = drop_neg/(-4u)
let damper_change_ohm = damper_pos_ohm - damper_neg_ohm
print damper_pos_ohm damper_neg_ohm damper_change_ohm

* damper overdrive at the operating point
op
let damper_vov = @m.xpre.xdpp.msky130_fd_pr__nfet_01v8[vgs] - @m.xpre.xdpp.msky130_fd_pr__nfet_01v8[vth]
print damper_vov
.endc
.end
