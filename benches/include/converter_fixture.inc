* Converter testbench fixture

* solve with KLU, about twice as fast as the default sparse solver here
.option klu

* start from a 1 us supply ramp with every node at 0 V
* The operating point of the whole converter fails to converge at some corners, and the
* power_up row already shows that every code is right 10 samples after the ramp.
.param ramp_start=0 ramp_end=1u clock_start=1u

* supply, master and clocks start at ramp_start times their final value and
* reach it at ramp_end; the clocks start at clock_start
vdd vdd 0 pwl(0 {ramp_start * vdd} {ramp_end} {vdd})

* master current with 10 Mohm in parallel
imaster vdd imaster pwl(0 {ramp_start * 8u} {ramp_end} 8u)
rmaster vdd imaster 10meg

* two-phase clock through 100 ohm, 225 ns high, 25 ns gaps, 1 ns edges
vphi1 phi1_source 0 pulse(0 {vdd} {clock_start} 1n 1n 224n 500n)
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 pulse(0 {vdd} {clock_start + 250n} 1n 1n 224n 500n)
rphi2 phi2_source phi2 100

* sensor, one current source per side with 10 Mohm and 5 pF
* v(stair) carries the differential input current in amperes
bsensor_p 0 inp i = v(stair) / 2
bsensor_n 0 inn i = -v(stair) / 2
rsensor_p inp 0 10meg
csensor_p inp 0 5p
rsensor_n inn 0 10meg
csensor_n inn 0 5p

* converter
xadc inp inn phi1 phi2 imaster d1 d2 d3 d4 d5 d6 d7 clk_logic vdd 0 adc7

* bit alignment in co-simulation, bits[6] is stage 1
abits [clk_logic rst_n d1 d2 d3 d4 d5 d6 d7] [lclk lrst ld1 ld2 ld3 ld4 ld5 ld6 ld7] to_logic
alogic [lclk lrst ld1 ld2 ld3 ld4 ld5 ld6 ld7] [lvalid lc6 lc5 lc4 lc3 lc2 lc1 lc0] align_logic
acode [lvalid lc6 lc5 lc4 lc3 lc2 lc1 lc0] [valid c6 c5 c4 c3 c2 c1 c0] from_logic
.model to_logic adc_bridge in_low=0.85 in_high=0.85
.model from_logic dac_bridge out_low=0 out_high=1.8
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bit_align_cosim.vvp"]

* hold the logic in reset until the ramp ends
vreset rst_n 0 pwl(0 0 {ramp_end} 0 {ramp_end + 1n} {vdd})
