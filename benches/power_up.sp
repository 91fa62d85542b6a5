power_up: whole converter from a 1 us supply ramp with every node at 0 V
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc

* DC input at the centre of code 90
vstair stair 0 3.3125u

* run through the settling and record the codes
.csparam stop_time=15.2u
.control
set record_file = power_up.dat
save v(xadc.vrn) v(xadc.vbn)
.endc
.include $ROOT/benches/include/converter_record.inc

.control
* bias bus and stage 1 reference against time
meas tran vrn_0u5 find v(xadc.vrn) at=0.5u
meas tran vrn_1u0 find v(xadc.vrn) at=1u
meas tran vrn_1u5 find v(xadc.vrn) at=1.5u
meas tran vrn_2u0 find v(xadc.vrn) at=2u
meas tran vrn_3u0 find v(xadc.vrn) at=3u
meas tran vrn_4u0 find v(xadc.vrn) at=4u
meas tran vrn_15u0 find v(xadc.vrn) at=15u
.endc
.end
