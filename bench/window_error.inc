* ---------------------------------------------------------------
* window_error.inc  largest VOUT error over settled windows
* ---------------------------------------------------------------
.control

* Each window's highest and lowest VOUT arrive as window_max and
* window_min. A failed let keeps the old value, so every result starts at
* a sentinel and a window that was not measured stops the run rather than
* leaving the others to be judged alone.
let window_high  = 1e99
let window_low   = 1e99
let window_count = 0
let minima_count = -1
let window_count = length(window_max)
let minima_count = length(window_min)
if (window_count lt 1) | (window_count ne minima_count)
  echo Error: window error needs one maximum and one minimum a window
  quit 1
end

let window_high = vecmax(abs(window_max - 1.2))
let window_low  = vecmax(abs(window_min - 1.2))
if (window_high gt 1e90) | (window_low gt 1e90)
  echo Error: window error found an unmeasured window
  quit 1
end

let window_error = 1000*window_high
if window_low gt window_high
  let window_error = 1000*window_low
end
echo "vout_error_mv = $&window_error"
.endc
