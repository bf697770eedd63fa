* ---------------------------------------------------------------
* settle_time.inc  time to enter and stay in a band
* ---------------------------------------------------------------
.control

* inputs
* The variables settle_signal, settle_from, settle_final_from, settle_to
* and settle_band hold expressions. The band is a fraction of the final
* value, which is the mean of the samples from settle_final_from to
* settle_to. A wave that is inside the band when the window opens
* settles in zero time.
let settle_final  = 0
let settle_time   = 1e99
let settle_count  = 0
let settle_count  = length(time)
let settle_wave   = 0
let settle_wave   = $settle_signal
let settle_start  = -1
let settle_start  = $settle_from
let settle_tail   = -1
let settle_tail   = $settle_final_from
let settle_stop   = -1
let settle_stop   = $settle_to
let settle_width  = 0
let settle_width  = $settle_band

if (settle_count lt 2) | (length(settle_wave) ne settle_count)
  echo Error: settle time found no waveform for $settle_signal
  quit 1
end
if (settle_start lt 0) | (settle_tail le settle_start) | (settle_stop le settle_tail)
  echo Error: settle time needs settle_from, settle_final_from and settle_to in that order
  quit 1
end
if (settle_width le 0) | (settle_width ge 1)
  echo Error: settle time band must lie between 0 and 1
  quit 1
end

* final value
let settle_in_tail = (time ge settle_tail) & (time le settle_stop)
if vecmax(settle_in_tail) lt 0.5
  echo Error: settle time has no sample in its final window
  quit 1
end
let settle_final = mean(settle_wave * settle_in_tail) / mean(settle_in_tail)
if abs(settle_final) le 1e-30
  echo Error: settle time final value of $settle_signal is zero
  quit 1
end

* last sample outside the band
let settle_index   = vector(settle_count)
let settle_excess  = abs(settle_wave - settle_final) - settle_width * abs(settle_final)
let settle_window  = (time ge settle_start) & (time le settle_stop)
let settle_outside = (settle_excess gt 0) & settle_window
let settle_last    = vecmax(settle_index * settle_outside)

* band entry, interpolated on the excess
if vecmax(settle_outside) lt 0.5
  let settle_time = 0
else
  let settle_time = time[settle_last]
  if settle_last lt settle_count - 1
    let settle_next = settle_last + 1
    let settle_time = time[settle_last] + (time[settle_next] - time[settle_last])
+                     * settle_excess[settle_last]
+                     / (settle_excess[settle_last] - settle_excess[settle_next])
    unlet settle_next
  end
  let settle_time = max(settle_time - settle_start, 0)
end

unlet settle_count settle_wave settle_start settle_tail settle_stop settle_width
unlet settle_in_tail settle_index settle_excess settle_window settle_outside settle_last
.endc
