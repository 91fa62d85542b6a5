* Reference master power-up

.param ramp_end=1u

* Ramp the supply and the master together
* The dc values give the normal operating point that the ramped start must reach.
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_end} {vdd})
Imaster vdd imaster dc 8u pwl(0 0 {ramp_end} 8u)
Rmaster vdd imaster 10meg

Xmaster imaster vbn vcn vbp vcp vrn vrnc vrp vrpc vdd 0 ref_master

* Load the bus with the other blocks' gates and wire
* Return the PMOS gate loads to vdd, because in the converter those gates ride up with the supply.
Cvbn vbn 0 5p
Cvcn vcn 0 1.5p
Cvbp vbp vdd 10p
Cvcp vcp vdd 3p
Cvrn vrn 0 20f
Cvrnc vrnc 0 20f
Cvrp vrp vdd 20f
Cvrpc vrpc vdd 20f

* Hold d low through a comparator-like driver
Vdec dsrc 0 0
Rdec dsrc din 100
Xinv1p db din vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv1n db din 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv2p d db vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2n d db 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cd d 0 20f
Cdb db 0 20f

* Hold the lines, rising with the supply like real receivers
Xs1 op1 on1 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vop1 op1 0 dc 0.5 pwl(0 0 {ramp_end} 0.5)
Von1 on1 0 dc 1.0 pwl(0 0 {ramp_end} 1.0)
Xs2 op2 on2 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vop2 op2 0 dc 1.0 pwl(0 0 {ramp_end} 1.0)
Von2 on2 0 dc 0.5 pwl(0 0 {ramp_end} 0.5)
Xs3 op3 on3 d db vrp vrpc vrn vrnc vdd 0 ref_slave
Vop3 op3 0 dc 0.7 pwl(0 0 {ramp_end} 0.7)
Von3 on3 0 dc 0.7 pwl(0 0 {ramp_end} 0.7)

* Add the other nine slaves
Vline line 0 dc 0.7 pwl(0 0 {ramp_end} 0.7)
Xs4 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs5 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs6 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs7 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs8 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs9 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs10 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs11 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave
Xs12 line line vdd 0 vrp vrpc vrn vrnc vdd 0 ref_slave

* Unit sinks on vbn and vcn
Xun1c us1 vcn un1 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xun1 un1 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vus1 us1 0 dc 0.45 pwl(0 0 {ramp_end} 0.45)
Xun2c us2 vcn un2 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xun2 un2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vus2 us2 0 dc 0.7 pwl(0 0 {ramp_end} 0.7)
Xun3c us3 vcn un3 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xun3 un3 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vus3 us3 0 dc 1.0 pwl(0 0 {ramp_end} 1.0)

* Unit sources on vbp and vcp
Xup1 up1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup1c uo1 vcp up1 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuo1 uo1 0 dc 0.45 pwl(0 0 {ramp_end} 0.45)
Xup2 up2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup2c uo2 vcp up2 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuo2 uo2 0 dc 0.7 pwl(0 0 {ramp_end} 0.7)
Xup3 up3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xup3c uo3 vcp up3 vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vuo3 uo3 0 dc 1.0 pwl(0 0 {ramp_end} 1.0)

.options method=gear
.control
save vbn vcn vbp vcp vrn vrnc vrp vrpc

* Find the normal operating point
echo "solving the operating point at full supply"
op
let reference = vector(8)
let reference[0] = v(vbn)
let reference[1] = v(vcn)
let reference[2] = v(vbp)
let reference[3] = v(vcp)
let reference[4] = v(vrn)
let reference[5] = v(vrnc)
let reference[6] = v(vrp)
let reference[7] = v(vrpc)
set reference_plot = $curplot

* Ramp up from every node at 0 V and run 11 us past the ramp
let ramp = @vdd[pwl]
let stop_time = ramp[2] + 11u
let ramp_us = 1e6 * ramp[2]
echo "ramping over $&ramp_us us"
tran 1n $&stop_time uic

* Print the bus along the start
foreach t_ns 500 1000 2000 3000 5000 10000
  foreach node vbn vcn vbp vcp vrn vrnc vrp vrpc
    meas tran {$node}_{$t_ns}ns find v($node) at={$t_ns}n
  end
end

* Compare the end of the run with the operating point
let last = length(time) - 1
let final = vector(8)
let final[0] = vbn[last]
let final[1] = vcn[last]
let final[2] = vbp[last]
let final[3] = vcp[last]
let final[4] = vrn[last]
let final[5] = vrnc[last]
let final[6] = vrp[last]
let final[7] = vrpc[last]
let bus_offset_mv = 1e3 * vecmax(abs(final - {$reference_plot}.reference))
echo "bus_offset_mv = $&bus_offset_mv"

* Find the last time any main gate is more than 2 mV off
let outside = (abs(vbn - final[0]) gt 2m) + (abs(vbp - final[2]) gt 2m)
let outside = outside + (abs(vrn - final[4]) gt 2m) + (abs(vrp - final[6]) gt 2m)
let bus_start_us = 1e6 * vecmax((outside gt 0) * time)
if bus_offset_mv gt 10
  echo "bus ends in a wrong state"
  let bus_start_us = 1000
end
echo "bus_start_us = $&bus_start_us"
.endc
.end
