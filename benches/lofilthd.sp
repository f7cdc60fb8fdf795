lofilthd: LO harmonics at the quad gates at each band's edges, from short transients
.include $ROOT/benches/include/lofilt.inc

.control
set noaskquit
save v(gp) v(gn)

* The gate high-pass settles in about 100 ns, and the window is the next 20 periods. Each case
* runs at full scale, then again with the drive scaled to put 240 mVpp on the gates, the
* highest level that the 200 mVpp mode calibrates to.
foreach b 0 1 2 3
  alterparam band = $b
  foreach edge bottom top
    let frequency = {$edge}{$b} * 1e6
    set frequency = "$&frequency"
    let stop = 100e-9 + 20 / frequency
    set stop = "$&stop"
    alterparam lo_hz = $frequency
    set drive = 1
    foreach pass 1 2
      alterparam drive = $drive
      reset
      tran 20p $stop 100n 20p
      linearize v(gp) v(gn)
      let lod = v(gp) - v(gn)
      let w = 2 * pi * $frequency
      let fund = 4e3 * sqrt(mean(lod * cos(w * time))^2 + mean(lod * sin(w * time))^2)
      let h3 = 4e3 * sqrt(mean(lod * cos(3 * w * time))^2 + mean(lod * sin(3 * w * time))^2)
      let h5 = 4e3 * sqrt(mean(lod * cos(5 * w * time))^2 + mean(lod * sin(5 * w * time))^2)
      let h7 = 4e3 * sqrt(mean(lod * cos(7 * w * time))^2 + mean(lod * sin(7 * w * time))^2)
      let hd3 = 20 * log10(h3 / fund)
      let hd5 = 20 * log10(h5 / fund)
      let hd7 = 20 * log10(h7 / fund)
      if $pass = 1
        echo "tran_level_{$edge}_b{$b}_mvpp = $&fund"
        echo "hd3_{$edge}_b{$b}_dbc = $&hd3"
        echo "hd5_{$edge}_b{$b}_dbc = $&hd5"
        echo "hd7_{$edge}_b{$b}_dbc = $&hd7"
        let scaled = 240 / fund
        if scaled > 1
          let scaled = 1
        end
        set drive = "$&scaled"
      else
        echo "cal_level_{$edge}_b{$b}_mvpp = $&fund"
        echo "cal_hd3_{$edge}_b{$b}_dbc = $&hd3"
        echo "cal_hd5_{$edge}_b{$b}_dbc = $&hd5"
        echo "cal_hd7_{$edge}_b{$b}_dbc = $&hd7"
      end
      destroy
    end
  end
end
.endc
.end
