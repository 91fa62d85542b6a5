dc_codes: whole converter converting a DC staircase
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc

.include $ROOT/benches/include/dc_staircase.inc

* run to the last code and record it
.param stop_time=20.2u
.csparam stop_time={stop_time}
.csparam judge_end={stop_time - 0.2u}
.include $ROOT/benches/include/converter_codes.inc
.end
