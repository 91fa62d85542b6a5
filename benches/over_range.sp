over_range: whole converter converting inputs beyond full scale
.include $ROOT/cells/adc7.spice
.include $ROOT/benches/include/converter_fixture.inc

* inputs up to 1.5 FS between in-range inputs, after 12 warm-up samples
* made by scripts/staircase.py --warmup 12 --sequence over_range
vstair stair 0
+ pwl(
+ 0.0n 12000.00n
+ 6600.0n 12000.00n
+ 6601.0n 4562.50n
+ 7100.0n 4562.50n
+ 7101.0n -12000.00n
+ 7600.0n -12000.00n
+ 7601.0n -4187.50n
+ 8100.0n -4187.50n
+ 8101.0n 10000.00n
+ 8600.0n 10000.00n
+ 8601.0n -7687.50n
+ 9100.0n -7687.50n
+ 9101.0n -10000.00n
+ 9600.0n -10000.00n
+ 9601.0n 7687.50n
+ 10100.0n 7687.50n
+ 10101.0n 12000.00n
+ 10600.0n 12000.00n
+ 10601.0n -12000.00n
+ 11100.0n -12000.00n
+ 11101.0n 62.50n
+ 11600.0n 62.50n
+ 11601.0n 8800.00n
+ 12100.0n 8800.00n
+ 12101.0n -62.50n
+ 12600.0n -62.50n
+ 12601.0n -8800.00n
+ 13100.0n -8800.00n
+ 13101.0n 812.50n
+ 13600.0n 812.50n
+ 13601.0n 12000.00n
+ 14100.0n 12000.00n
+ 14101.0n -6687.50n
+ 14600.0n -6687.50n
+ 14601.0n -12000.00n
+ 15100.0n -12000.00n
+ 15101.0n 6687.50n
+ 15600.0n 6687.50n
+ 15601.0n -1687.50n
+ 16100.0n -1687.50n
+ 16101.0n 12000.00n
+ 16600.0n 12000.00n
+ 16601.0n 2062.50n
+ 17100.0n 2062.50n
+ 17101.0n -12000.00n
+ 17600.0n -12000.00n
+ 17601.0n -2312.50n
+ )

* run to the last code and record it
.param stop_time=20.2u
.csparam stop_time={stop_time}
.csparam judge_end={stop_time - 0.2u}
.include $ROOT/benches/include/converter_codes.inc
.end
