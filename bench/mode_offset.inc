* ---------------------------------------------------------------
* mode_offset.inc  VOUT shift between the modes at 1 mA
* ---------------------------------------------------------------
.control

* operating points at the held codes
* The deck's parameters mode and iload select the mode and the load. The
* results live in the const plot, because every plot is destroyed before
* each op to avoid reading a stale VOUT. Each starts at a sentinel that
* the window rejects.
setplot const
let offset_full = 1e99
let offset_low  = 1e99

alterparam iload=1m
alterparam mode=1
reset
destroy all
op
let offset_full = v(vout)

alterparam mode=0
reset
destroy all
op
let offset_low = v(vout)

if (offset_full lt 1.1) | (offset_full gt 1.3) | (offset_low lt 1.1) | (offset_low gt 1.3)
  echo Error: mode offset found VOUT off regulation, $&offset_full V full and $&offset_low V low power
  quit 1
end

let mode_offset = 1000*(offset_low - offset_full)
echo "vout_full_1m_v = $&offset_full"
echo "vout_low_1m_v = $&offset_low"
echo "mode_offset_mv = $&mode_offset"
unlet offset_full offset_low
.endc
