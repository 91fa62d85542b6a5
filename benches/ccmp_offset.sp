Comparator offset after auto-zero, threshold search on a DC input
.param known_offset=0 d_flip=0
.include $ROOT/benches/include/ccmp_fixture.inc
.include $ROOT/benches/include/ccmp_clocks.inc
.include $ROOT/benches/include/ccmp_offset_search.inc
.end
