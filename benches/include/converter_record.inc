* Converter run and code record

.control
save v(phi2) v(clk_logic) v(stair) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)

* run from the supply ramp to stop_time
* Restore the default trtol of 7, which ngspice lowers to 1 for the XSPICE bridges.
* Keep the 1 ns step limit, because a limit of 2 ns already moves codes by 1 LSB.
set xtrtol=7
tran 1n $&stop_time uic
rusage all

* write the waveforms for the post script to record_file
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
wrdata $record_file phi2 clk iin valid c0 c1 c2 c3 c4 c5 c6
.endc
