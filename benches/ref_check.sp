* Reference master and slave check

* Feed the master from its own supply to read its current
Vdd vdd 0 {vdd}
Vddm vddm 0 {vdd}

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
Vdec dsrc 0 PULSE(0 {vdd} 6u 1n 1n 1u 2u)
Rdec dsrc din 100
Xinv1p db din vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv1n db din 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv2p d db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2n d db 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cd d 0 20f
Cdb db 0 20f

* Hold the lines at 0.5, 0.7 and 1.0 V and read them
Xs1 op1 on1 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vop1 op1 0 0.5
Von1 on1 0 1.0
Xs2 op2 on2 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vop2 op2 0 1.0
Von2 on2 0 0.5
Xs3 op3 on3 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vop3 op3 0 0.7
Von3 on3 0 0.7

* Add the other nine slaves as gate load
Vline line 0 0.7
Xs4 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs5 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs6 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs7 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs8 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs9 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs10 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs11 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs12 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave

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
save imaster vbn vcn vbp vcp vrn vrnc vrp vrpc i(vmaster) i(vddm) i(vop1) i(von1) i(vop2) i(von2) i(vop3) i(von3) i(vus1) i(vus2) i(vus3) i(vuo1) i(vuo2) i(vuo3) xmaster.xm xmaster.yrp xs1.xs xs1.ys xs1.sn xs1.sp xmaster.ybp xmaster.xbn
tran 0.5n 8u 0 2n uic

* Read the settled master, bus and supply
meas tran imaster_a avg i(vmaster) from=5.5u to=5.9u
let ihalf = imaster_a / 2
let iunit = imaster_a / 8
meas tran idd_a avg i(vddm) from=5.5u to=5.9u
let master_supply_ua = -1e6 * idd_a
let imaster_ua = 1e6 * imaster_a
echo "imaster_ua = $&imaster_ua"
echo "master_supply_ua = $&master_supply_ua"
foreach node vbn vcn vbp vcp vrn vrnc vrp vrpc
  meas tran bus_v find v($node) at=5.9u
  echo "$node = $&bus_v"
end

* Read the slaves with d low and high
meas tran src1_lo find i(vop1) at=5.95u
meas tran snk1_lo find i(von1) at=5.95u
meas tran src3_lo find i(vop3) at=5.95u
meas tran snk3_lo find i(von3) at=5.95u
meas tran snk1_hi find i(vop1) at=6.95u
meas tran src1_hi find i(von1) at=6.95u
meas tran snk3_hi find i(vop3) at=6.95u
meas tran src3_hi find i(von3) at=6.95u
meas tran src2_lo find i(vop2) at=5.95u
meas tran snk2_lo find i(von2) at=5.95u
let sources = vector(5)
let sinks = vector(5)
let sources[0] = src1_lo
let sources[1] = src1_hi
let sources[2] = src3_lo
let sources[3] = src3_hi
let sources[4] = src2_lo
let sinks[0] = -snk1_lo
let sinks[1] = -snk1_hi
let sinks[2] = -snk3_lo
let sinks[3] = -snk3_hi
let sinks[4] = -snk2_lo
let source_error = 100 * (sources / ihalf - 1)
let sink_error = 100 * (sinks / ihalf - 1)
let ref_error_pct = vecmax(abs(source_error))
if vecmax(abs(sink_error)) > ref_error_pct
  let ref_error_pct = vecmax(abs(sink_error))
end
let cm = 1e9 * (sources - sinks)
let ref_cm_na = cm[0]
let k = 1
while k < 5
  if abs(cm[k]) > abs(ref_cm_na)
    let ref_cm_na = cm[k]
  end
  let k = k + 1
end
echo "ref_error_pct = $&ref_error_pct"
echo "ref_cm_na = $&ref_cm_na"

* Read the unit sinks and sources
meas tran us1 find i(vus1) at=5.9u
meas tran us2 find i(vus2) at=5.9u
meas tran us3 find i(vus3) at=5.9u
meas tran uo1 find i(vuo1) at=5.9u
meas tran uo2 find i(vuo2) at=5.9u
meas tran uo3 find i(vuo3) at=5.9u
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

* Time the line settling after each d edge
meas tran fin_rise find i(vop3) at=6.9u
meas tran fin_fall find i(vop3) at=7.9u
let rise_error = abs(i(vop3) - fin_rise)
let fall_error = abs(i(vop3) - fin_fall)
meas tran t_rise when rise_error=4n fall=LAST from=6u to=6.85u
meas tran t_fall when fall_error=4n fall=LAST from=7u to=7.85u
let ref_settle_ns = 1e9 * (t_rise - 6u)
if 1e9 * (t_fall - 7u) > ref_settle_ns
  let ref_settle_ns = 1e9 * (t_fall - 7u)
end
echo "ref_settle_ns = $&ref_settle_ns"

* Time the bus settling from the master start
meas tran vrn_final find v(vrn) at=5.9u
let vrn_error = abs(v(vrn) - vrn_final)
meas tran t_bus when vrn_error=1m fall=LAST from=0 to=5.9u
let bus_settle_us = 1e6 * t_bus
echo "bus_settle_us = $&bus_settle_us"

* Print the headroom nodes
foreach node imaster xmaster.xm xmaster.yrp xmaster.ybp xmaster.xbn xs1.xs xs1.ys xs1.sn xs1.sp
  meas tran node_v find v($node) at=5.9u
  echo "$node = $&node_v"
end
.endc
.end
