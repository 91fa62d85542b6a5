# bit_align sign-off timing
read_db $::env(FINAL_ODB)
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_spef $::env(FINAL_SPEF)
source $::env(SDC)
set_propagated_clock [all_clocks]

# report the worst slack of each corner
foreach corner {slow fast} {
  puts "slack $corner setup [format %.4f [worst_slack -max -corner $corner]]"
  puts "slack $corner hold [format %.4f [worst_slack -min -corner $corner]]"
}
