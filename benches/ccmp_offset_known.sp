Comparator offset bench with a known 40 nA offset current
.param known_offset=40n d_flip=0
.include $ROOT/benches/include/ccmp_fixture.inc
.include $ROOT/benches/include/ccmp_clocks.inc
.include $ROOT/benches/include/ccmp_offset_search.inc
.end
