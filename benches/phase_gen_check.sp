* Phase generator check

* Feed the supply
Vdd vdd 0 {vdd}

* Drive the two phases through 100 ohm
Vphi1 s1 0 PULSE(0 {vdd} 20n 1n 1n 224n 500n)
Vphi2 s2 0 PULSE(0 {vdd} 270n 1n 1n 224n 500n)
Rphi1 s1 phi1 100
Rphi2 s2 phi2 100

* Buffer them
Xgen phi1 phi2 p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 phase_gen

* Load each phase with about seven blocks' switch gates and wire
Cp1 p1 0 320f
Cp2 p2 0 320f
Cp1d p1d 0 220f
Cp2d p2d 0 220f
Cp1b p1b 0 60f
Cp2b p2b 0 60f
Cp1db p1db 0 60f
Cp2db p2db 0 60f

.control
save vdd p1 p2 p1d p2d p1b p2b p1db p2db i(vdd)
tran 0.05n 1.6u 0 0.2n
meas tran supply find v(vdd) at=10n
let half = supply / 2
let low = 0.1 * supply

* Time the delayed copies, second and third period
meas tran p1_rise when v(p1)=$&half rise=2
meas tran p1d_rise when v(p1d)=$&half rise=2
meas tran p1_fall when v(p1)=$&half fall=2
meas tran p1d_fall when v(p1d)=$&half fall=2
meas tran p2_rise when v(p2)=$&half rise=2
meas tran p2d_rise when v(p2d)=$&half rise=2
meas tran p2_fall when v(p2)=$&half fall=2
meas tran p2d_fall when v(p2d)=$&half fall=2
let p1d_rise_ns = 1e9 * (p1d_rise - p1_rise)
let p1d_fall_ns = 1e9 * (p1d_fall - p1_fall)
let p2d_rise_ns = 1e9 * (p2d_rise - p2_rise)
let p2d_fall_ns = 1e9 * (p2d_fall - p2_fall)
echo "p1d_rise_ns = $&p1d_rise_ns"
echo "p1d_fall_ns = $&p1d_fall_ns"
echo "p2d_rise_ns = $&p2d_rise_ns"
echo "p2d_fall_ns = $&p2d_fall_ns"

* Keep the delay farther from the middle of 8 to 15 ns
let p1d_delay_ns = p1d_rise_ns
if abs(p1d_fall_ns - 11.5) > abs(p1d_rise_ns - 11.5)
  let p1d_delay_ns = p1d_fall_ns
end
let p2d_delay_ns = p2d_rise_ns
if abs(p2d_fall_ns - 11.5) > abs(p2d_rise_ns - 11.5)
  let p2d_delay_ns = p2d_fall_ns
end
echo "p1d_delay_ns = $&p1d_delay_ns"
echo "p2d_delay_ns = $&p2d_delay_ns"

* Measure the gaps at 10% of the supply
meas tran p1_off when v(p1)=$&low fall=2
meas tran p2_on when v(p2)=$&low rise=2
meas tran p2_off when v(p2)=$&low fall=2
meas tran p1_on when v(p1)=$&low rise=3
let gap12 = 1e9 * (p2_on - p1_off)
let gap21 = 1e9 * (p1_on - p2_off)
let nonoverlap_ns = gap12
if gap21 < gap12
  let nonoverlap_ns = gap21
end
echo "nonoverlap_ns = $&nonoverlap_ns"

* Read the complements against their own phase
meas tran p1b_fall when v(p1b)=$&half fall=2
meas tran p1db_fall when v(p1db)=$&half fall=2
let p1b_skew_ns = 1e9 * (p1b_fall - p1_rise)
let p1db_skew_ns = 1e9 * (p1db_fall - p1d_rise)
echo "p1b_skew_ns = $&p1b_skew_ns"
echo "p1db_skew_ns = $&p1db_skew_ns"

* Average the supply over two periods
meas tran idd avg i(vdd) from=500n to=1.5u
let supply_ua = -1e6 * idd
echo "supply_ua = $&supply_ua"
.endc
.end
