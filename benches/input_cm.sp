input_cm: whole converter converting a DC staircase with an input common mode
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc
.param ramp_start=1 ramp_end=1n clock_start=0
.model align_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bit_align_cosim.vvp"]

* push both sensor currents the same way
.param input_cm=2u
icommon_p 0 inp {input_cm}
icommon_n 0 inn {input_cm}

.include $ROOT/benches/include/dc_staircase.inc

* logic reset
vreset rst_n 0 pwl(0 0 300n 0 301n {vdd})

* run to the last code and record it
.param stop_time=17.2u
.csparam stop_time={stop_time}
.csparam judge_end={stop_time - 0.2u}
.include $ROOT/benches/include/converter_codes.inc
.end
