pre_csh third harmonic with the sensor model
* A 937.5 kHz full-scale differential tone (15 cycles in 32 samples at 2 MS/s) is tracked on p2
* and held on p1. The held copy A current is averaged near the end of each p1, where the next
* csha samples it, and a 32-point DFT of the samples gives the harmonics.

* supply
Vdd vdd 0 {vdd}

* make the bias bus in ref_master from the 8 uA master current
Imas vdd imaster 8u
Rmas vdd imaster 10meg
Xref imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd 0 ref_master
* load the bus as the other stages would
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

* sensor, one current source per side with 10 Mohm and 5 pF, 8 uA differential amplitude
Isp 0 inp sin(0 4u 937.5k 4u)
Isn 0 inn sin(0 -4u 937.5k 4u)
Rsp inp 0 10meg
Rsn inn 0 10meg
Csp inp 0 5p
Csn inn 0 5p

* device under test, tracking on p2
Xpre inp inn pap pan pbp pbn p2 p2d p1 p1d vbn vcn vbp vcp vdd 0 pre_csh

* copy A through 0 V sources to csha 1 (sampling on p1) and the stage 1 comparator (p2)
Vmap pap lap 0
Vman pan lan 0
Cwap lap 0 20f
Cwan lan 0 20f
Xnext lap lan nap nan nbp nbn p1 p1d p2 p2d vbn vcn vbp vcp vdd 0 csha
Xaz1 lan lap p2 vbn vcn vbp vcp vdd 0 dummy_rx
Xna nap nan vdd vbn vcn vbp vcp vdd 0 dummy_rx
Xnb nbp nbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

* copy B to the stage 1 comparator input
Cwbp pbp 0 20f
Cwbn pbn 0 20f
Xcb pbp pbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

* integrate with gear, because the trapezoidal rule rings on the measured line currents
.option method=gear

.control
set num_threads=1
save i(vmap) i(vman)
tran 1n 20.5u 0 2n
echo "pre_csh_hd3: transient done"

* take 32 held samples from 4.5 us on and correlate them with bins 2, 3 and 15 (the fundamental)
let nsamp = 32
let c2 = 0
let s2 = 0
let c13 = 0
let s13 = 0
let c15 = 0
let s15 = 0
let k = 0
while k < nsamp
  let t1 = 4500n + 500n*k + 150n
  let t2 = 4500n + 500n*k + 220n
  meas tran held_p avg i(vmap) from=$&t1 to=$&t2
  meas tran held_n avg i(vman) from=$&t1 to=$&t2
  let y = held_p - held_n
  let c2 = c2 + y*cos(2*pi*2*k/nsamp)
  let s2 = s2 + y*sin(2*pi*2*k/nsamp)
  let c13 = c13 + y*cos(2*pi*13*k/nsamp)
  let s13 = s13 + y*sin(2*pi*13*k/nsamp)
  let c15 = c15 + y*cos(2*pi*15*k/nsamp)
  let s15 = s15 + y*sin(2*pi*15*k/nsamp)
  let k = k + 1
end
let a1 = 2*sqrt(c15*c15 + s15*s15)/nsamp
let a2 = 2*sqrt(c2*c2 + s2*s2)/nsamp
let a3 = 2*sqrt(c13*c13 + s13*s13)/nsamp
let amplitude_ua = a1*1e6
let hd2_dbc = 20*log10(a2/a1)
let hd3_dbc = 20*log10(a3/a1)
echo "pre_csh_hd3: third harmonic folds to bin 13 and the second to bin 2"
print amplitude_ua hd2_dbc hd3_dbc
.endc
.end
