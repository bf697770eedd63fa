* ---------------------------------------------------------------
* ringratio.inc  late over early VOUT swing after a step
* ---------------------------------------------------------------
.control

* The including deck leaves ring_step, the time of the load step, in the
* current transient plot.

* ---------------------------------------------------------------
* Windows
* ---------------------------------------------------------------
let ring_start = -1
let ring_start = ring_step
if ring_start lt 0
  echo Error: ring ratio needs ring_step in the transient plot
  quit 1
end
let ring_middle = ring_start + 3u
let ring_end = ring_start + 6u
let ring_last = 0
let ring_last = time[length(time) - 1]
if ring_last lt ring_end
  echo Error: ring ratio needs the transient to run 6 us past the step
  quit 1
end

* ---------------------------------------------------------------
* Swings and ratio
* ---------------------------------------------------------------
* A failed meas leaves no vector, so both start as sentinels.
let ring_early = -1
let ring_late = -1
meas tran ring_early pp v(vout) from=$&ring_start to=$&ring_middle
meas tran ring_late pp v(vout) from=$&ring_middle to=$&ring_end
if (ring_early le 0) | (ring_late lt 0)
  echo Error: ring ratio found no VOUT swing after the step
  quit 1
end

let ring_ratio = ring_late/ring_early
echo "ring_early_v = $&ring_early"
echo "ring_late_v = $&ring_late"
echo "ring_ratio = $&ring_ratio"

unlet ring_start ring_middle ring_end ring_last

.endc
