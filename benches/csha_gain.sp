csha gain from a pre_csh sender at dc inputs
* After 3 us of start-up, each input value x is applied in four periods as x, x, -8 sign(x), x.
* The csha holds the second one after a like sample and the fourth after an opposite full-scale
* sample.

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

* sensor, one current source per side with 10 Mohm and 5 pF
Isp 0 inp pwl(0 0 3000n 0 3001n -4u 3500n -4u 3501n -4u 4000n -4u 4001n 4u 4500n 4u 4501n -4u 5000n -4u
+ 5001n -2u 5500n -2u 5501n -2u 6000n -2u 6001n 4u 6500n 4u 6501n -2u 7000n -2u 7001n -0.5u
+ 7500n -0.5u 7501n -0.5u 8000n -0.5u 8001n 4u 8500n 4u 8501n -0.5u 9000n -0.5u 9001n 0.5u
+ 9500n 0.5u 9501n 0.5u 10000n 0.5u 10001n -4u 10500n -4u 10501n 0.5u 11000n 0.5u 11001n 2u
+ 11500n 2u 11501n 2u 12000n 2u 12001n -4u 12500n -4u 12501n 2u 13000n 2u 13001n 4u 13500n 4u
+ 13501n 4u 14000n 4u 14001n -4u 14500n -4u 14501n 4u 15000n 4u)
Isn 0 inn pwl(0 0 3000n 0 3001n 4u 3500n 4u 3501n 4u 4000n 4u 4001n -4u 4500n -4u 4501n 4u 5000n 4u
+ 5001n 2u 5500n 2u 5501n 2u 6000n 2u 6001n -4u 6500n -4u 6501n 2u 7000n 2u 7001n 0.5u
+ 7500n 0.5u 7501n 0.5u 8000n 0.5u 8001n -4u 8500n -4u 8501n 0.5u 9000n 0.5u 9001n -0.5u
+ 9500n -0.5u 9501n -0.5u 10000n -0.5u 10001n 4u 10500n 4u 10501n -0.5u 11000n -0.5u
+ 11001n -2u 11500n -2u 11501n -2u 12000n -2u 12001n 4u 12500n 4u 12501n -2u 13000n -2u
+ 13001n -4u 13500n -4u 13501n -4u 14000n -4u 14001n 4u 14500n 4u 14501n -4u 15000n -4u)
Rsp inp 0 10meg
Rsn inn 0 10meg
Csp inp 0 5p
Csn inn 0 5p

* pre_csh, tracking on p2
Vspre vdd vpre 0
Xpre inp inn pap pan pbp pbn p2 p2d p1 p1d vbn vcn vbp vcp vpre 0 pre_csh

* pre_csh copy A to csha 1, and to the stage 1 comparator during its auto-zero (p2)
Vmip pap cip 0
Vmin pan cin 0
Cwpa pap 0 15f
Cwna pan 0 15f
Xaz1 pan pap p2 vbn vcn vbp vcp vdd 0 dummy_rx

* pre_csh copy B through 0 V sources to the stage 1 comparator input
Vmpbp pbp qbp 0
Vmpbn pbn qbn 0
Cwpb qbp 0 15f
Cwnb qbn 0 15f
Xcb1 qbp qbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

* device under test, sampling on p1
Vsdut vdd vdut 0
Xdut cip cin oap oan obp obn p1 p1d p2 p2d vbn vcn vbp vcp vdut 0 csha

* copy A through 0 V sources to csha 2 (sampling on p2) and to the stage 2 comparator during p1
Vmoap oap lap 0
Vmoan oan lan 0
Cwlap lap 0 15f
Cwlan lan 0 15f
Xnext lap lan nap nan nbp nbn p2 p2d p1 p1d vbn vcn vbp vcp vdd 0 csha

* subtract the reference as stage 1 would, so csha 2 sees a residue inside its range
* D is set in the gap before csha 2 samples, from the sign of the input that the csha under test holds.
Xrefa lap lan dq dqb vrp vrpc vrn vrnc vdd 0 ref_slave
Vdq dq 0 pwl(0 0 4738n 0 4739n {vdd} 5238n {vdd} 5239n 0 6738n 0 6739n {vdd}
+ 7238n {vdd} 7239n 0 8738n 0 8739n {vdd} 9238n {vdd} 9239n 0 9738n 0 9739n {vdd}
+ 10738n {vdd} 10739n 0 11238n 0 11239n {vdd} 12738n {vdd} 12739n 0 13238n 0
+ 13239n {vdd} 14738n {vdd} 14739n 0 15238n 0 15239n {vdd})
Vdqb dqb 0 pwl(0 {vdd} 4738n {vdd} 4739n 0 5238n 0 5239n {vdd} 6738n {vdd} 6739n 0
+ 7238n 0 7239n {vdd} 8738n {vdd} 8739n 0 9238n 0 9239n {vdd} 9738n {vdd} 9739n 0
+ 10738n 0 10739n {vdd} 11238n {vdd} 11239n 0 12738n 0 12739n {vdd} 13238n {vdd}
+ 13239n 0 14738n 0 14739n {vdd} 15238n {vdd} 15239n 0)
Xaz2 lan lap p1 vbn vcn vbp vcp vdd 0 dummy_rx
Xnb1 nap nan vdd vbn vcn vbp vcp vdd 0 dummy_rx
Xnb2 nbp nbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

* copy B through 0 V sources to the stage 2 comparator input
Vmobp obp lbp 0
Vmobn obn lbn 0
Cwlbp lbp 0 15f
Cwlbn lbn 0 15f
Xcb2 lbp lbn vdd vbn vcn vbp vcp vdd 0 dummy_rx

* integrate with gear, because the trapezoidal rule rings on the measured line currents
.option method=gear

.control
set num_threads=1
save v(xdut.xp) v(xdut.xn) i(vspre) i(vsdut) i(vmip) i(vmin) i(vmpbp) i(vmpbn) i(vmoap) i(vmoan) i(vmobp) i(vmobn)
tran 1n 15.5u 0 2n
echo "csha_gain: transient done"

* collect every sample: csha 1 takes sample k in p1 of period k+7 and holds it in p2
let nsamp = 24
let iin = vector(nsamp)
let abpre = vector(nsamp)
let iouta = vector(nsamp)
let ioutb = vector(nsamp)
let k = 0
while k < nsamp
  let ts1 = 3500n + 500n*k + 150n
  let ts2 = 3500n + 500n*k + 220n
  let th1 = 3500n + 500n*k + 400n
  let th2 = 3500n + 500n*k + 470n
  meas tran inpos avg i(vmip) from=$&ts1 to=$&ts2
  meas tran inneg avg i(vmin) from=$&ts1 to=$&ts2
  meas tran prebp avg i(vmpbp) from=$&ts1 to=$&ts2
  meas tran prebn avg i(vmpbn) from=$&ts1 to=$&ts2
  meas tran outap avg i(vmoap) from=$&th1 to=$&th2
  meas tran outan avg i(vmoan) from=$&th1 to=$&th2
  meas tran outbp avg i(vmobp) from=$&th1 to=$&th2
  meas tran outbn avg i(vmobn) from=$&th1 to=$&th2
  let iin[k] = inpos - inneg
  let abpre[k] = inpos - inneg - prebp + prebn
  let iouta[k] = outap - outan
  let ioutb[k] = outbp - outbn
  let k = k + 1
end

* fit like and stepped samples separately, each value set is x, x, opposite, x
let pass = 0
while pass < 4
  if pass < 2
    let first = 1
  else
    let first = 3
  end
  if pass % 2 = 0
    let yv = iouta
  else
    let yv = ioutb
  end
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  let n = 0
  let k = first
  while k < nsamp
    let sx = sx + iin[k]
    let sy = sy + yv[k]
    let sxx = sxx + iin[k]*iin[k]
    let sxy = sxy + iin[k]*yv[k]
    let n = n + 1
    let k = k + 4
  end
  let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
  let offset = (sy - slope*sx)/n
  let worst = 0
  let k = first
  while k < nsamp
    let err = 100*((yv[k] - offset)/iin[k]/2 - 1)
    if abs(err) > abs(worst)
      let worst = err
    end
    let xin = iin[k]*1e6
    let yout = yv[k]*1e6
    echo "csha_gain: pass $&pass input $&xin uA output $&yout uA error $&err %"
    let k = k + 4
  end
  let fitpct = 100*(slope/2 - 1)
  let offna = offset*1e9
  if pass = 0
    let gain_error_pct = worst
    let gain_error_fit_pct = fitpct
    let gain_error_offset_na = offna
  end
  if pass = 1
    let gain_error_b_pct = worst
    let gain_error_b_offset_na = offna
  end
  if pass = 2
    let gain_error_step_pct = worst
  end
  if pass = 3
    let gain_error_step_b_pct = worst
  end
  let pass = pass + 1
end
* measure the supply current of each cell over the sequence
meas tran pre_supply avg i(vspre) from=3.5u to=15.5u
meas tran dut_supply avg i(vsdut) from=3.5u to=15.5u
let pre_csh_supply_ua = 1e6*pre_supply
let csha_supply_ua = 1e6*dut_supply
print pre_csh_supply_ua csha_supply_ua

* report the input node voltage late in the last sample phase
meas tran xp_last avg v(xdut.xp) from=15.15u to=15.22u
meas tran xn_last avg v(xdut.xn) from=15.15u to=15.22u
let csha_input_node_v = (xp_last + xn_last)/2
print csha_input_node_v

* copy A minus copy B of the pre_csh, averaged over every held sample
let pre_copy_ab_offset_na = 1e9*mean(abpre)
print pre_copy_ab_offset_na
print gain_error_pct gain_error_fit_pct gain_error_offset_na gain_error_step_pct gain_error_b_pct gain_error_b_offset_na gain_error_step_b_pct

* compare with the 0.15 % design target, which the row's 0.6 % limit leaves room for
let gain_error_over_target = abs(gain_error_pct) / 0.15
print gain_error_over_target
.endc
.end
