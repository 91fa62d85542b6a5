tone: whole converter converting a full-scale 937.5 kHz tone
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc

* 15 cycles in 32 samples at 2 MS/s, 0.1 dB below full scale, phase off the sampling grid
vstair stair 0 sin(0 7.9u 937.5k 0 0 17)

* run to the last code and record it
.csparam stop_time=24.7u
.control
set record_file = tone.dat
.endc
.include $ROOT/benches/include/converter_record.inc
.end
