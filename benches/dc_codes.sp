dc_codes: whole converter converting a DC staircase
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc
* start from a 1 us supply ramp with every node at 0 V
* The operating point of the whole converter fails to converge at some corners, and the
* power_up row already shows that every code is right 10 samples after the ramp.
.param ramp_start=0 ramp_end=1u clock_start=1u
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bit_align_cosim.vvp"]

.include $ROOT/benches/include/dc_staircase.inc

* logic reset
vreset rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

* run to the last code and record it
.param stop_time=20.2u
.csparam stop_time={stop_time}
.csparam judge_end={stop_time - 0.2u}
.include $ROOT/benches/include/converter_codes.inc
.end
