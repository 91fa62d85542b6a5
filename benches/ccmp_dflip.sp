Comparator threshold shift when the previous decision switches before comparison
.param known_offset=0 d_flip=1
.include $ROOT/benches/include/ccmp_fixture.inc
.include $ROOT/benches/include/ccmp_clocks.inc
.include $ROOT/benches/include/ccmp_offset_search.inc
.end
