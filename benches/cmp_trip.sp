* cmp_trip bench: the comparator's trip point alone, for the offset rows with many seeds
.include $ROOT/benches/cmp_fixture.inc
.include $ROOT/benches/cmp_bisect.inc
.control
if $runs_ok eq 1
  echo "offset_mv = $&ofs_mv"
else
  echo "cmp_trip: a run stopped short, so the deck prints no figure"
end
.endc
.end
