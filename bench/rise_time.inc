* ---------------------------------------------------------------
* rise_time.inc  t90 and overshoot against the final value
* ---------------------------------------------------------------
.control

* inputs
* The variables rise_signal, rise_from, rise_final_from and rise_to hold
* expressions. The final value is the mean of the samples from
* rise_final_from to rise_to, and t90 counts from rise_from.
let rise_final     = 0
let rise_t90       = 1e99
let rise_peak      = 0
let rise_overshoot = 1e99
let rise_count     = 0
let rise_count     = length(time)
let rise_wave      = 0
let rise_wave      = $rise_signal
let rise_start     = -1
let rise_start     = $rise_from
let rise_settled   = -1
let rise_settled   = $rise_final_from
let rise_stop      = -1
let rise_stop      = $rise_to

if (rise_count lt 2) | (length(rise_wave) ne rise_count)
  echo Error: rise time found no waveform for $rise_signal
  quit 1
end
if (rise_start lt 0) | (rise_settled le rise_start) | (rise_stop le rise_settled)
  echo Error: rise time needs rise_from, rise_final_from and rise_to in that order
  quit 1
end

* final value
let rise_tail = (time ge rise_settled) & (time le rise_stop)
if vecmax(rise_tail) lt 0.5
  echo Error: rise time has no sample in its final window
  quit 1
end
let rise_final = mean(rise_wave * rise_tail) / mean(rise_tail)
if rise_final le 0
  echo Error: rise time final value of $rise_signal is not positive
  quit 1
end

* peak and overshoot
let rise_window    = (time ge rise_start) & (time le rise_stop)
let rise_peak      = vecmax(rise_wave * rise_window - 1e99 * (1 - rise_window))
let rise_overshoot = max(100 * (rise_peak - rise_final) / rise_final, 0)

* t90
let rise_level = 0.9 * rise_final
set cross_signal = rise_wave
set cross_level  = rise_level
set cross_from   = rise_start
set cross_to     = rise_stop
.endc

.include first_crossing.inc

.control
if cross_found lt 0.5
  echo Error: $rise_signal never reaches 90 % of its final value
  quit 1
end
let rise_t90 = cross_time - rise_start

unset cross_signal cross_level cross_from cross_to
unlet cross_found cross_time
unlet rise_count rise_wave rise_start rise_settled rise_stop
unlet rise_tail rise_window rise_level
.endc
