tone: whole converter converting a full-scale 937.5 kHz tone
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc
* start from a 1 us supply ramp with every node at 0 V
* The operating point of the whole converter fails to converge at some corners, and the
* power_up row already shows that every code is right 10 samples after the ramp.
.param ramp_start=0 ramp_end=1u clock_start=1u
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bit_align_cosim.vvp"]

* 15 cycles in 32 samples at 2 MS/s, 0.1 dB below full scale, phase off the sampling grid
vstair stair 0 sin(0 7.9u 937.5k 0 0 17)

* logic reset
vreset rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

.control
save v(phi2) v(clk_logic) v(stair) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
* restore the default trtol of 7, which ngspice lowers to 1 for the XSPICE bridges
set xtrtol=7
tran 1n 24.7u uic
rusage totalcputime

* waveforms for the spectrum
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
wrdata tone.dat phi2 clk iin valid c0 c1 c2 c3 c4 c5 c6
.endc
.end
