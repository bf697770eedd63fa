* ---------------------------------------------------------------
* loopgain.inc  return ratio, crossover and phase margin
* ---------------------------------------------------------------
.control

* The including deck leaves two complex vectors on the frequency scale of
* the current AC plot: loop_tv = -v(driving side)/v(loaded side) with the
* series voltage injected, and loop_i2 = i(series source) with 1 A
* injected into the loaded side.
* With the variable loop_band set the loop is one that a capacitor blocks
* at DC, such as the gate loop through C_F. Its gain may start below unity
* and need never reach it. Such a loop is judged at its downward crossings
* only, reads a margin of 180 degrees where it stays below unity, and has
* no peak figure.

* ---------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------
* A let that fails keeps the old value, so the lengths start at zero and a
* missing vector shows as a short one.
let loop_points = 0
let loop_tv_points = 0
let loop_i2_points = 0
let loop_points = length(frequency)
let loop_tv_points = length(loop_tv)
let loop_i2_points = length(loop_i2)
if (loop_points lt 2) | (loop_tv_points ne loop_points) | (loop_i2_points ne loop_points)
  echo Error: loop gain needs loop_tv and loop_i2 on the AC frequency scale
  quit 1
end

* ---------------------------------------------------------------
* Return ratio
* ---------------------------------------------------------------
let loop_t = (-loop_tv*loop_i2 - 1 - loop_i2)/(loop_tv*(1 + loop_i2) + 2 + loop_i2)
let loop_db = db(loop_t)
let loop_freq = real(frequency)

* cph unwraps from the first point. It returns degrees when units is set
* to degrees, so the setting is cleared here.
unset units
let loop_phase = 180/pi*cph(loop_t)

if $?loop_band
else
  if loop_db[0] lt 0
    echo Error: loop gain is below unity at the lowest frequency
    quit 1
  end
end
if loop_db[loop_points - 1] gt 0
  echo Error: loop gain is above unity at the highest frequency
  quit 1
end

* ---------------------------------------------------------------
* Unity crossings
* ---------------------------------------------------------------
* Crossings are interpolated linearly in dB against log frequency. Every
* downward crossing is judged and the worst margin is kept.
let loop_crossings = 0
let loop_down = 0
let loop_margin = 1e99
let loop_crossover = 0
let loop_last_fc = 0
let loop_index = 1
while loop_index lt loop_points
  let loop_before = loop_db[loop_index - 1]
  let loop_after = loop_db[loop_index]
  if ((loop_before ge 0) & (loop_after lt 0)) | ((loop_before lt 0) & (loop_after ge 0))
    let loop_crossings = loop_crossings + 1
  end
  if (loop_before ge 0) & (loop_after lt 0)
    let loop_down = loop_down + 1
    let loop_share = loop_before/(loop_before - loop_after)
    let loop_f0 = loop_freq[loop_index - 1]
    let loop_f1 = loop_freq[loop_index]
    let loop_p0 = loop_phase[loop_index - 1]
    let loop_p1 = loop_phase[loop_index]
    let loop_fc = loop_f0*(loop_f1/loop_f0)^loop_share
    let loop_pm = 180 + loop_p0 + loop_share*(loop_p1 - loop_p0)
    * A band loop's phase unwraps from +90 deg at DC, so its margin is
    * taken modulo one turn, from -180 to 180 deg.
    if $?loop_band
      let loop_pm = loop_pm - 360*floor((loop_pm + 180)/360)
    end
    let loop_last_fc = loop_fc
    if loop_pm lt loop_margin
      let loop_margin = loop_pm
      let loop_crossover = loop_fc
    end
  end
  let loop_index = loop_index + 1
end

let loop_highest = vecmax(loop_db)
if $?loop_band
  if loop_down lt 1
    let loop_margin = 180
  end
  echo "unity_crossings = $&loop_crossings"
  echo "crossover_hz = $&loop_crossover"
  echo "pm_deg = $&loop_margin"
  echo "highest_db = $&loop_highest"
  unset loop_band
else
  if (loop_down lt 1) | (loop_margin gt 1e90)
    echo Error: loop gain has no downward unity crossing
    quit 1
  end

* ---------------------------------------------------------------
* Peak above the crossover
* ---------------------------------------------------------------
* The highest gain from three times the last downward crossing up, with
* the start point interpolated. A clean single-pole roll-off reads about
* -9.5 dB there, and a resonance of an inner loop reads higher.
  let loop_peak_from = 3*loop_last_fc
  let loop_peak = -1e99
  let loop_index = 1
  while loop_index lt loop_points
    let loop_f0 = loop_freq[loop_index - 1]
    let loop_f1 = loop_freq[loop_index]
    let loop_before = loop_db[loop_index - 1]
    let loop_after = loop_db[loop_index]
    if (loop_f0 lt loop_peak_from) & (loop_f1 ge loop_peak_from)
      let loop_share = ln(loop_peak_from/loop_f0)/ln(loop_f1/loop_f0)
      let loop_level = loop_before + loop_share*(loop_after - loop_before)
      if loop_level gt loop_peak
        let loop_peak = loop_level
      end
    end
    if (loop_f1 ge loop_peak_from) & (loop_after gt loop_peak)
      let loop_peak = loop_after
    end
    let loop_index = loop_index + 1
  end

  if loop_peak lt -1e90
    echo Error: loop gain has no point above three times the crossover
    quit 1
  end

  echo "unity_crossings = $&loop_crossings"
  echo "crossover_hz = $&loop_crossover"
  echo "pm_deg = $&loop_margin"
  echo "peak_db = $&loop_peak"
end

unlet loop_points loop_tv_points loop_i2_points loop_index loop_before loop_after
unlet loop_share loop_f0 loop_f1 loop_p0 loop_p1 loop_fc loop_pm
unlet loop_last_fc loop_peak_from loop_level loop_highest

.endc
