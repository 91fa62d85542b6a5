power_up: whole converter from a 1 us supply ramp with every node at 0 V
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc
.param ramp_start=0 ramp_end=1u clock_start=1u
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bit_align_cosim.vvp"]

* DC input at the centre of code 90
vstair stair 0 3.3125u

* logic reset until the ramp ends
vreset rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

.control
save v(phi2) v(clk_logic) v(stair) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(xadc.vrn) v(xadc.vbn)
* restore the default trtol of 7, which ngspice lowers to 1 for the XSPICE bridges
set xtrtol=7
tran 1n 15.2u uic
rusage totalcputime

* bias bus and stage 1 reference against time
meas tran vrn_0u5 find v(xadc.vrn) at=0.5u
meas tran vrn_1u0 find v(xadc.vrn) at=1u
meas tran vrn_1u5 find v(xadc.vrn) at=1.5u
meas tran vrn_2u0 find v(xadc.vrn) at=2u
meas tran vrn_3u0 find v(xadc.vrn) at=3u
meas tran vrn_4u0 find v(xadc.vrn) at=4u
meas tran vrn_15u0 find v(xadc.vrn) at=15u

* waveforms for the settling count
set wr_singlescale
set wr_vecnames
let iin = v(stair)
let phi2 = v(phi2)
let clk = v(clk_logic)
let valid = v(valid)
let c0 = v(c0)
let c1 = v(c1)
let c2 = v(c2)
let c3 = v(c3)
let c4 = v(c4)
let c5 = v(c5)
let c6 = v(c6)
wrdata power_up.dat phi2 clk iin valid c0 c1 c2 c3 c4 c5 c6
.endc
.end
