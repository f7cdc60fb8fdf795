bandcorners: code, level and LO harmonics at both ends of every band, in each mode
.include $ROOT/spice/chm_level.spice
.include $ROOT/spice/chm_lofilt.spice
.include $ROOT/spice/chm_mixer.spice
.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/gateload.inc

.param code=127 band=0

* SUPPLY
vsup vdd 0 {vdd}

* LEVEL CODE AND BAND
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * floor(band / 2)}

* LO PATH, I AND Q ALIKE
xlevel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b0 b1 b2 b3 b4 b5 b6 lip lin lqp lqn vdd 0 chm_level
xfilti lip lin gp gn band0 band1 vdd 0 chm_lofilt
xfiltq lqp lqn gqp gqn band0 band1 vdd 0 chm_lofilt
xgatei gp gn vdd 0 lofilt_gate
xgateq gqp gqn vdd 0 lofilt_gate

.control
set noaskquit
save v(gp) v(gn)
let half = @vsup[dc] / 2
set half = "$&half"

foreach b 0 1 2 3
  if $b = 0
    set ends = ( 100e6 156e6 )
  end
  if $b = 1
    set ends = ( 148e6 236e6 )
  end
  if $b = 2
    set ends = ( 224e6 345e6 )
  end
  if $b = 3
    set ends = ( 328e6 500e6 )
  end
  foreach f $ends
    foreach target 50 100 200

      * CODE
      * The SAR's search from the MSB down, on the .ac with the phases held low, keeps the
      * largest code at or under the target and then the nearer of it and the next.
      alterparam ph_mid = 0
      alterparam band = $b
      alterparam lo_hz = $f
      set found = 0
      foreach weight 64 32 16 8 4 2 1
        let trial = $found + $weight
        set trial = "$&trial"
        alterparam code = $trial
        reset
        ac lin 1 $f $f
        let level = 2e3 * abs(v(gp) - v(gn))
        if level le $target
          set found = $trial
        end
      end
      let upper = $found + 1
      if upper > 127
        let upper = 127
      end
      set upper = "$&upper"
      alterparam code = $found
      reset
      ac lin 1 $f $f
      let below = 2e3 * abs(v(gp) - v(gn))
      set below = "$&below"
      alterparam code = $upper
      reset
      ac lin 1 $f $f
      let above = 2e3 * abs(v(gp) - v(gn))
      let chosen = $found
      if abs(above - $target) < abs($below - $target)
        let chosen = $upper
      end
      let usable = (chosen ge 3) * (chosen le 124)
      set chosen = "$&chosen"
      set usable = "$&usable"

      * LEVEL AND HARMONICS
      * A transient at that code, read over its last 20 LO periods after 100 ns.
      alterparam ph_mid = $half
      alterparam code = $chosen
      reset
      let period = 1 / $f
      let stop = 100n + 20 * period
      let step = period / 200
      tran $&step $&stop 100n $&step
      linearize v(gp) v(gn)
      let t = time
      let lod = v(gp) - v(gn)
      let w = 2 * pi * $f
      let h1 = sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)
      let h3 = sqrt(mean(lod * cos(3 * w * t))^2 + mean(lod * sin(3 * w * t))^2)
      let h5 = sqrt(mean(lod * cos(5 * w * t))^2 + mean(lod * sin(5 * w * t))^2)
      let h7 = sqrt(mean(lod * cos(7 * w * t))^2 + mean(lod * sin(7 * w * t))^2)
      let mvpp = 4e3 * h1
      let hd3 = 20 * log10(h3 / h1)
      let hd5 = 20 * log10(h5 / h1)
      let hd7 = 20 * log10(h7 / h1)
      echo "$b $f $target $chosen $usable $&mvpp $&hd3 $&hd5 $&hd7" >> bandcorners.txt
    end
  end
end
.endc
.end
