pre_csh held current in the first samples after the supply ramp
* Every node starts at 0 V and the supply and master current ramp up over 1 us, as in power_up.
* The clocks start at the end of the ramp, and the input is the power_up input (code 90).

* supply and master current ramped together, pre_csh on its own source
Vdd vdd 0 pwl(0 0 1u {vdd})
Vspre vdd vpre 0
Imas vdd imaster pwl(0 0 1u 8u)
Rmas vdd imaster 10meg

* make the bias bus in ref_master
Xref imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd 0 ref_master
Cbn vbn 0 100f
Ccn vcn 0 100f
Cbp vbp 0 100f
Ccp vcp 0 100f

* drive the two phases and their delayed copies through 100 ohm from the end of the ramp
Vphi1 phi1 0 pulse(0 {vdd} 1u 1n 1n 224n 500n)
Rp1 phi1 p1 100
Vphi1d phi1d 0 pulse(0 {vdd} 1.01u 1n 1n 224n 500n)
Rp1d phi1d p1d 100
Vphi2 phi2 0 pulse(0 {vdd} 1.25u 1n 1n 224n 500n)
Rp2 phi2 p2 100
Vphi2d phi2d 0 pulse(0 {vdd} 1.26u 1n 1n 224n 500n)
Rp2d phi2d p2d 100
Cp1 p1 0 20f
Cp1d p1d 0 20f
Cp2 p2 0 20f
Cp2d p2d 0 20f

* sensor at the centre of code 90, 10 Mohm and 5 pF per side
Isp 0 inp 1.65625u
Isn inn 0 1.65625u
Rsp inp 0 10meg
Rsn inn 0 10meg
Csp inp 0 5p
Csn inn 0 5p

* device under test, tracking on p2
Xpre inp inn pap pan pbp pbn p2 p2d p1 p1d vbn vcn vbp vcp vpre 0 pre_csh

* copies through 0 V sources to dummy receivers
Vmap pap lap 0
Vman pan lan 0
Cwap lap 0 20f
Cwan lan 0 20f
Cwbp pbp 0 20f
Cwbn pbn 0 20f
Xra lap lan vdd vbn vcn vbp vcp vdd 0 dummy_rx
Xrb pbp pbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

.option method=gear

.control
set num_threads=1
save i(vmap) i(vman) v(xpre.cm) v(xpre.vsink) v(xpre.kick)
tran 1n 9u 0 2n uic
echo "pre_csh_start: transient done"

* held copy A against the input after each sample, in LSB of 125 nA
let settle_sample = 0
let k = 0
while k < 15
  let t1 = 1.65u + k*0.5u
  let t2 = 1.72u + k*0.5u
  meas tran ap avg i(vmap) from=$&t1 to=$&t2
  meas tran an avg i(vman) from=$&t1 to=$&t2
  meas tran cmv find v(xpre.cm) at=$&t2
  let err = (ap - an - 3.3125u)/125n
  let common = 1e9*(ap + an)/2
  echo "sample $&k error $&err LSB, line common mode $&common nA, common gate $&cmv V"
  if abs(err) > 0.5
    let settle_sample = k + 1
  end
  let k = k + 1
end
print settle_sample

* end of the start-up kick, and the two slow gates against their late values
meas tran kick_end when v(xpre.kick)=0.9 fall=1
let kick_end_us = kick_end*1e6
meas tran cm_late find v(xpre.cm) at=8.9u
meas tran cm_peak max v(xpre.cm) from=1u to=8.9u
meas tran vsink_late find v(xpre.vsink) at=8.9u
meas tran vsink_peak max v(xpre.vsink) from=1u to=8.9u
let cm_overshoot_mv = 1e3*(cm_peak - cm_late)
let vsink_overshoot_mv = 1e3*(vsink_peak - vsink_late)
print kick_end_us cm_overshoot_mv vsink_overshoot_mv
.endc
.end
