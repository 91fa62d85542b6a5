* Converter code record

.control
save v(vdd) v(phi2) v(clk_logic) v(stair) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd)
+ v(xadc.a1p) v(xadc.a1n) v(xadc.b1p) v(xadc.b1n) v(xadc.a2p) v(xadc.a2n) v(xadc.b2p) v(xadc.b2n)
+ v(xadc.a3p) v(xadc.a3n) v(xadc.b3p) v(xadc.b3n) v(xadc.a4p) v(xadc.a4n) v(xadc.b4p) v(xadc.b4n)
+ v(xadc.a5p) v(xadc.a5n) v(xadc.b5p) v(xadc.b5n) v(xadc.a6p) v(xadc.a6n) v(xadc.b6p) v(xadc.b6n)
+ v(xadc.a7p) v(xadc.a7n) v(xadc.b7p) v(xadc.b7n)
* restore the default trtol of 7, which ngspice lowers to 1 for the XSPICE bridges
set xtrtol=7
tran 1n $&stop_time uic
rusage totalcputime

* supply power over the converting part of the run
meas tran supply_current avg i(vdd) from=6.5u to=$&judge_end
meas tran supply_voltage avg v(vdd) from=6.5u to=$&judge_end
let power_mw = -supply_current * supply_voltage * 1e3
echo "power_mw = $&power_mw"

* line voltage range after the warm-up
let line_min = 10
let line_max = -10
foreach line a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n a7p a7n b7p b7n
  meas tran low_$line min v(xadc.$line) from=6.5u to=$&judge_end
  meas tran high_$line max v(xadc.$line) from=6.5u to=$&judge_end
  let low = low_$line
  let high = high_$line
  echo "line $line from $&low to $&high V"
  if low < line_min
    let line_min = low
  end
  if high > line_max
    let line_max = high
  end
end
echo "line_min_v = $&line_min"
echo "line_max_v = $&line_max"

* waveforms for the code check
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
wrdata dc_codes.dat phi2 clk iin valid c0 c1 c2 c3 c4 c5 c6
.endc
