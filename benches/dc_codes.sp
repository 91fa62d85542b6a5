dc_codes: whole converter converting a DC staircase
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc
.param ramp_start=1 ramp_end=1n clock_start=0
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bit_align_cosim.vvp"]

.include $ROOT/benches/include/dc_staircase.inc

* logic reset
vreset rst_n 0 pwl(0 0 300n 0 301n {vdd})

* run to the last code and record it
.param stop_time=17.2u
.csparam stop_time={stop_time}
.csparam judge_end={stop_time - 0.2u}
.include $ROOT/benches/include/converter_codes.inc
.end
