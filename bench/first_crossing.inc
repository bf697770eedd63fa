* ---------------------------------------------------------------
* first_crossing.inc  first rising crossing of a level
* ---------------------------------------------------------------
.control

* inputs
* The variables cross_signal, cross_level, cross_from and cross_to hold
* expressions that are evaluated in the current plot. Every input gets a
* sentinel first, because a let that fails keeps the old value.
let cross_found  = 0
let cross_time   = 0
let cross_count  = 0
let cross_count  = length(time)
let cross_wave   = 0
let cross_wave   = $cross_signal
let cross_target = 1e99
let cross_target = $cross_level
let cross_start  = -1
let cross_start  = $cross_from
let cross_stop   = -1
let cross_stop   = $cross_to

if (cross_count lt 2) | (length(cross_wave) ne cross_count)
  echo Error: first crossing found no waveform for $cross_signal
  quit 1
end
if (cross_target gt 1e98) | (cross_start lt 0) | (cross_stop le cross_start)
  echo Error: first crossing has no valid level or window
  quit 1
end
if cross_start ge time[cross_count - 1]
  echo Error: first crossing window starts after the end of the run
  quit 1
end

* first sample at or above the level
let cross_index  = vector(cross_count)
let cross_inside = (time ge cross_start) & (time le cross_stop)
let cross_above  = (cross_wave ge cross_target) & cross_inside
let cross_first  = vecmin(cross_index + 2*cross_count*(1 - cross_above))

* interpolated crossing
* A wave that is already above the level when the window opens crosses
* at the window start.
if cross_first lt cross_count
  let cross_found = 1
  let cross_time  = time[cross_first]
  if cross_first gt 0
    let cross_prev = cross_first - 1
    if cross_wave[cross_prev] lt cross_target
      let cross_time = time[cross_prev] + (time[cross_first] - time[cross_prev])
+                      * (cross_target - cross_wave[cross_prev])
+                      / (cross_wave[cross_first] - cross_wave[cross_prev])
    else
      let cross_time = cross_start
    end
    unlet cross_prev
  end
  let cross_time = max(cross_time, cross_start)
end

unlet cross_count cross_wave cross_target cross_start cross_stop
unlet cross_index cross_inside cross_above cross_first
.endc
