* Reference master and slave check

* Feed the master and one slave from their own supplies to read their current
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}
Vdds vdds 0 {vdd}

* Start the master current
Imaster 0 msrc PWL(0 0 10n 8u)
Rmaster msrc 0 10meg
Vmaster msrc imaster 0

Xmaster imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vddm 0 ref_master

* Load the bus with the other blocks' gates and wire
Cvbn vbn 0 5p
Cvcn vcn 0 1.5p
Cvbp vbp 0 10p
Cvcp vcp 0 3p
Cvrn vrn 0 20f
Cvrnc vrnc 0 20f
Cvrp vrp 0 20f
Cvrpc vrpc 0 20f

* Drive d and db like a comparator output
Vdec dsrc 0 PULSE(0 {vdd} 10u 1n 1n 1u 2u)
Rdec dsrc din 100
Xinv1p db din vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv1n db din 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv2p d db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2n d db 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cd d 0 20f
Cdb db 0 20f

* Hold the lines at the ends of the window, 0.6 and 1.05 V
* Copy A has op low and copy B has op high, so that over both states of d every pair sees
* the same line voltages.
Vlow low 0 0.6
Vhigh high 0 1.05

Xa1 opa1 ona1 d db vrp vrpc vrn vrnc vdds 0 ref_slave
Vopa1 opa1 low 0
Vona1 ona1 high 0
Xb1 opb1 onb1 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopb1 opb1 high 0
Vonb1 onb1 low 0
Xa2 opa2 ona2 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopa2 opa2 low 0
Vona2 ona2 high 0
Xb2 opb2 onb2 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopb2 opb2 high 0
Vonb2 onb2 low 0
Xa3 opa3 ona3 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopa3 opa3 low 0
Vona3 ona3 high 0
Xb3 opb3 onb3 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopb3 opb3 high 0
Vonb3 onb3 low 0
Xa4 opa4 ona4 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopa4 opa4 low 0
Vona4 ona4 high 0
Xb4 opb4 onb4 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopb4 opb4 high 0
Vonb4 onb4 low 0
Xa5 opa5 ona5 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopa5 opa5 low 0
Vona5 ona5 high 0
Xb5 opb5 onb5 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopb5 opb5 high 0
Vonb5 onb5 low 0
Xa6 opa6 ona6 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopa6 opa6 low 0
Vona6 ona6 high 0
Xb6 opb6 onb6 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vopb6 opb6 high 0
Vonb6 onb6 low 0

* Probe the reduced sizes of later stages, half and one sixteenth of stage 1
Xhalf oph onh d db vrp vrpc vrn vrnc vdd 0 ref_slave size=0.5
Voph oph low 0
Vonh onh high 0
Xsixteenth ops ons d db vrp vrpc vrn vrnc vdd 0 ref_slave size=0.0625
Vops ops low 0
Vons ons high 0

* Check unit sinks on vbn and vcn
Xun1c us1 vcn un1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xun1 un1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vus1 us1 0 0.45
Xun2c us2 vcn un2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xun2 un2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vus2 us2 0 0.7
Xun3c us3 vcn un3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xun3 un3 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vus3 us3 0 1.0

* Check unit sources on vbp and vcp
Xup1 up1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup1c uo1 vcp up1 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuo1 uo1 0 0.45
Xup2 up2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup2c uo2 vcp up2 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuo2 uo2 0 0.7
Xup3 up3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup3c uo3 vcp up3 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuo3 uo3 0 1.0

* Use gear and a tight reltol, because trapezoidal ringing alone moves the line current by 6 nA
.options reltol=1e-5 method=gear
.control
save vbn vcn vbp vcp vrn vrnc vrp vrpc i(vmaster) i(vddm) i(vdds) i(vus1) i(vus2) i(vus3) i(vuo1) i(vuo2) i(vuo3) i(vopa1) i(vona1) i(vopb1) i(vonb1) i(vopa2) i(vona2) i(vopb2) i(vonb2) i(vopa3) i(vona3) i(vopb3) i(vonb3) i(vopa4) i(vona4) i(vopb4) i(vonb4) i(vopa5) i(vona5) i(vopb5) i(vonb5) i(vopa6) i(vona6) i(vopb6) i(vonb6) xa1.xs xa1.ys xa1.sn xa1.sp xb1.xs xb1.ys xb1.sn xb1.sp i(voph) i(vonh) i(vops) i(vons)
tran 0.5n 12u 0 2n uic

* Read the settled master, bus and supplies
meas tran imaster_a avg i(vmaster) from=9.5u to=9.9u
let ihalf = imaster_a / 2
let iunit = imaster_a / 8
meas tran idd_master avg i(vddm) from=9.5u to=9.9u
meas tran idd_slave avg i(vdds) from=9.5u to=9.9u
let master_supply_ua = -1e6 * idd_master
let slave_supply_ua = -1e6 * idd_slave
let imaster_ua = 1e6 * imaster_a
echo "imaster_ua = $&imaster_ua"
echo "master_supply_ua = $&master_supply_ua"
echo "slave_supply_ua = $&slave_supply_ua"
foreach node vbn vcn vbp vcp vrn vrnc vrp vrpc
  meas tran bus_v find v($node) at=9.9u
  echo "$node = $&bus_v"
end

* Read every device of every pair with d low (9.95 us) and high (10.95 us)
* Column k-1 holds stage k. Sources are positive out of the slave, sinks positive into it.
let src_low_a = vector(6)
let src_high_a = vector(6)
let snk_low_a = vector(6)
let snk_high_a = vector(6)
let src_low_b = vector(6)
let src_high_b = vector(6)
let snk_low_b = vector(6)
let snk_high_b = vector(6)
let k = 1
while k < 7
  let i = k - 1
  meas tran val find i(vopa$&k) at=9.95u
  let src_low_a[i] = val
  meas tran val find i(vona$&k) at=9.95u
  let snk_high_a[i] = -val
  meas tran val find i(vopa$&k) at=10.95u
  let snk_low_a[i] = -val
  meas tran val find i(vona$&k) at=10.95u
  let src_high_a[i] = val
  meas tran val find i(vopb$&k) at=9.95u
  let src_high_b[i] = val
  meas tran val find i(vonb$&k) at=9.95u
  let snk_low_b[i] = -val
  meas tran val find i(vopb$&k) at=10.95u
  let snk_high_b[i] = -val
  meas tran val find i(vonb$&k) at=10.95u
  let src_low_b[i] = val
  let k = k + 1
end

* Pair current, the mean of source and sink over both line voltages
let pair_a = (src_low_a + src_high_a + snk_low_a + snk_high_a) / 4
let pair_b = (src_low_b + src_high_b + snk_low_b + snk_high_b) / 4
let pair = (pair_a + pair_b) / 2
let ref_pair_ua = 1e6 * pair_a[0]
echo "ref_pair_ua = $&ref_pair_ua"

* Copy A against copy B, and every stage against stage 1
let ab = 100 * (pair_a / pair_b - 1)
let stage = 100 * (pair / pair[0] - 1)
let ref_ab1_pct = ab[0]
let ref_ab2_pct = ab[1]
let ref_stage2_pct = stage[1]
echo "ref_ab1_pct = $&ref_ab1_pct"
echo "ref_ab2_pct = $&ref_ab2_pct"
echo "ref_stage2_pct = $&ref_stage2_pct"

* Reduced sizes against stage 1 copy A, at the same line voltages
let probe = vector(2)
let k = 0
foreach name h s
  meas tran p_lo find i(vop$name) at=9.95u
  meas tran n_hi find i(von$name) at=9.95u
  meas tran n_lo find i(vop$name) at=10.95u
  meas tran p_hi find i(von$name) at=10.95u
  let probe[k] = (p_lo - n_hi - n_lo + p_hi) / 4
  let k = k + 1
end
let size_error = 100 * (probe / pair_a[0] - 1)
let ref_half_size_pct = size_error[0]
let ref_sixteenth_size_pct = size_error[1]
echo "ref_half_size_pct = $&ref_half_size_pct"
echo "ref_sixteenth_size_pct = $&ref_sixteenth_size_pct"

* Stage 1 and 2 devices against half the master
let devices = vector(16)
let devices[0] = src_low_a[0]
let devices[1] = src_high_a[0]
let devices[2] = snk_low_a[0]
let devices[3] = snk_high_a[0]
let devices[4] = src_low_b[0]
let devices[5] = src_high_b[0]
let devices[6] = snk_low_b[0]
let devices[7] = snk_high_b[0]
let devices[8] = src_low_a[1]
let devices[9] = src_high_a[1]
let devices[10] = snk_low_a[1]
let devices[11] = snk_high_a[1]
let devices[12] = src_low_b[1]
let devices[13] = src_high_b[1]
let devices[14] = snk_low_b[1]
let devices[15] = snk_high_b[1]
let device_error = 100 * (devices / ihalf - 1)
let ref_error_pct = device_error[0]
let k = 1
while k < 16
  if abs(device_error[k]) > abs(ref_error_pct)
    let ref_error_pct = device_error[k]
  end
  let k = k + 1
end
echo "ref_error_pct = $&ref_error_pct"

* Saturation, the change of each stage 1 and 2 device from 0.6 to 1.05 V on its line
* A source delivers less as its line rises, a sink takes more.
let line_src = 100 * abs(src_high_a - src_low_a) / pair
let line_snk = 100 * abs(snk_high_a - snk_low_a) / pair
let line_src_b = 100 * abs(src_high_b - src_low_b) / pair
let line_snk_b = 100 * abs(snk_high_b - snk_low_b) / pair
let ref_line_pct = vecmax(line_src[0,1])
if vecmax(line_snk[0,1]) > ref_line_pct
  let ref_line_pct = vecmax(line_snk[0,1])
end
if vecmax(line_src_b[0,1]) > ref_line_pct
  let ref_line_pct = vecmax(line_src_b[0,1])
end
if vecmax(line_snk_b[0,1]) > ref_line_pct
  let ref_line_pct = vecmax(line_snk_b[0,1])
end
echo "ref_line_pct = $&ref_line_pct"

* Source minus sink of stage 1 copy A, the worst line voltage
let cm = 1e9 * vector(2)
let cm[0] = 1e9 * (src_low_a[0] - snk_high_a[0])
let cm[1] = 1e9 * (src_high_a[0] - snk_low_a[0])
let ref_cm_na = cm[0]
if abs(cm[1]) > abs(cm[0])
  let ref_cm_na = cm[1]
end
echo "ref_cm_na = $&ref_cm_na"

* Read the unit sinks and sources
meas tran us1 find i(vus1) at=9.9u
meas tran us2 find i(vus2) at=9.9u
meas tran us3 find i(vus3) at=9.9u
meas tran uo1 find i(vuo1) at=9.9u
meas tran uo2 find i(vuo2) at=9.9u
meas tran uo3 find i(vuo3) at=9.9u
let unit_sinks = vector(3)
let unit_sinks[0] = -us1
let unit_sinks[1] = -us2
let unit_sinks[2] = -us3
let unit_sources = vector(3)
let unit_sources[0] = uo1
let unit_sources[1] = uo2
let unit_sources[2] = uo3
let sink_units = 100 * (unit_sinks / iunit - 1)
let source_units = 100 * (unit_sources / iunit - 1)
let unit_sink_error_pct = sink_units[0]
let unit_source_error_pct = source_units[0]
let k = 1
while k < 3
  if abs(sink_units[k]) > abs(unit_sink_error_pct)
    let unit_sink_error_pct = sink_units[k]
  end
  if abs(source_units[k]) > abs(unit_source_error_pct)
    let unit_source_error_pct = source_units[k]
  end
  let k = k + 1
end
echo "unit_sink_error_pct = $&unit_sink_error_pct"
echo "unit_source_error_pct = $&unit_source_error_pct"

* Time the line settling after each d edge, to 4 nA (0.1%)
meas tran fin_rise find i(vopa1) at=10.9u
meas tran fin_fall find i(vopa1) at=11.9u
let rise_error = abs(i(vopa1) - fin_rise)
let fall_error = abs(i(vopa1) - fin_fall)
meas tran t_rise when rise_error=4n fall=LAST from=10u to=10.85u
meas tran t_fall when fall_error=4n fall=LAST from=11u to=11.85u
let ref_settle_ns = 1e9 * (t_rise - 10u)
if 1e9 * (t_fall - 11u) > ref_settle_ns
  let ref_settle_ns = 1e9 * (t_fall - 11u)
end
echo "ref_settle_ns = $&ref_settle_ns"

* Time the bus settling from the master start, to 0.05% of the pair current
meas tran pair_final find i(vopa1) at=9.9u
let pair_error = abs(i(vopa1) / pair_final - 1)
meas tran t_bus when pair_error=5e-4 fall=LAST from=0 to=9.9u
let bus_settle_us = 1e6 * t_bus
echo "bus_settle_us = $&bus_settle_us"

* Print the headroom nodes of stage 1, d low
foreach node xa1.xs xa1.ys xa1.sn xa1.sp xb1.xs xb1.ys xb1.sn xb1.sp
  meas tran node_v find v($node) at=9.9u
  echo "$node = $&node_v"
end
.endc
.end
