* ---------------------------------------------------------------
* undershoot.inc  drop below the level before an event
* ---------------------------------------------------------------
.control

* inputs
* The variables drop_signal, drop_before_from, drop_at and drop_to hold
* expressions. The level before the event is the mean of the samples
* from drop_before_from to drop_at, and the drop is that level minus the
* lowest sample after drop_at up to drop_to. A wave that only rises after
* the event has no drop, and reads zero rather than a negative value.
let drop_level  = 0
let drop_lowest = 0
let drop        = 1e99
let drop_count  = 0
let drop_count  = length(time)
let drop_wave   = 0
let drop_wave   = $drop_signal
let drop_start  = -1
let drop_start  = $drop_before_from
let drop_event  = -1
let drop_event  = $drop_at
let drop_stop   = -1
let drop_stop   = $drop_to

if (drop_count lt 2) | (length(drop_wave) ne drop_count)
  echo Error: undershoot found no waveform for $drop_signal
  quit 1
end
if (drop_start lt 0) | (drop_event le drop_start) | (drop_stop le drop_event)
  echo Error: undershoot needs drop_before_from, drop_at and drop_to in that order
  quit 1
end

* level before and lowest after
let drop_before = (time ge drop_start) & (time le drop_event)
let drop_after  = (time gt drop_event) & (time le drop_stop)
if (vecmax(drop_before) lt 0.5) | (vecmax(drop_after) lt 0.5)
  echo Error: undershoot has no sample before or after the event
  quit 1
end
let drop_level  = mean(drop_wave * drop_before) / mean(drop_before)
let drop_lowest = vecmin(drop_wave * drop_after + 1e99 * (1 - drop_after))
let drop        = max(drop_level - drop_lowest, 0)

unlet drop_count drop_wave drop_start drop_event drop_stop drop_before drop_after
.endc
