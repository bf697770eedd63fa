* ---------------------------------------------------------------
* op_check.inc  the bench's operating point must regulate
* ---------------------------------------------------------------
.control

* A transient operating point can stop with C_SS still charged and VOUT
* off target, and every later analysis would be linearised there. The
* bench quits instead. The dc and dropout benches reach their points by
* supply sweeps from the trim supply and do not include this check,
* because a direct operating point at VIN 1.45 V and 20 mA can land on a
* second, non-regulating solution near VOUT = 1.0 V.
destroy all
op
let op_vout = 1e99
let op_vout = v(vout)
let op_fb_tap = 1e99
let op_fb_tap = abs(v(xdut.xcore.fb) - v(xdut.tap))
echo "op_vout_v = $&op_vout"
echo "op_fb_tap_v = $&op_fb_tap"
if (op_vout lt 1.1) | (op_vout gt 1.3)
  echo Error: the operating point does not regulate, VOUT $&op_vout V
  quit 1
end
if op_fb_tap gt 1m
  echo Error: FB is $&op_fb_tap V off the divider tap at the operating point
  quit 1
end
unlet op_vout op_fb_tap
destroy all

.endc
