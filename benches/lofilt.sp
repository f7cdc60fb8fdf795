lofilt: level and poles of the banded LO filter at the quad gates, .ac in every band
.include $ROOT/benches/include/lofilt.inc

.control
set noaskquit
save v(gp) v(gn)
foreach b 0 1 2 3
  alterparam band = $b
  reset

  * EDGES
  foreach edge bottom top
    let f = {$edge}{$b} * 1e6
    ac lin 1 $&f $&f
    let level = 2e3 * abs(v(gp) - v(gn))
    echo "level_{$edge}_b{$b}_mvpp = $&level"
  end

  * SWEEP FOR THE POLE FIT
  ac dec 40 1e6 5e9
  let level = 2e3 * abs(v(gp) - v(gn))
  wrdata lofilt_b{$b}.txt level
end
.endc
.end
