* Converter code record

.control
set record_file = dc_codes.dat
save v(vdd) i(vdd)
+ v(xadc.a1p) v(xadc.a1n) v(xadc.b1p) v(xadc.b1n) v(xadc.a2p) v(xadc.a2n) v(xadc.b2p) v(xadc.b2n)
+ v(xadc.a3p) v(xadc.a3n) v(xadc.b3p) v(xadc.b3n) v(xadc.a4p) v(xadc.a4n) v(xadc.b4p) v(xadc.b4n)
+ v(xadc.a5p) v(xadc.a5n) v(xadc.b5p) v(xadc.b5n) v(xadc.a6p) v(xadc.a6n) v(xadc.b6p) v(xadc.b6n)
+ v(xadc.a7p) v(xadc.a7n) v(xadc.b7p) v(xadc.b7n)
.endc

.include $ROOT/benches/include/converter_record.inc

.control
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
.endc
