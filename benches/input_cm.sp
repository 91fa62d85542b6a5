input_cm: whole converter converting a DC staircase with an input common mode
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc

* push both sensor currents the same way
.param input_cm=2u
icommon_p 0 inp {input_cm}
icommon_n 0 inn {input_cm}

.include $ROOT/benches/include/dc_staircase.inc

* run to the last code and record it
.param stop_time=20.2u
.csparam stop_time={stop_time}
.csparam judge_end={stop_time - 0.2u}
.include $ROOT/benches/include/converter_codes.inc
.end
