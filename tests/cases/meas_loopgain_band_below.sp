loop gain case: loop blocked at DC that never reaches unity
* ---------------------------------------------------------------
* meas_loopgain_band_below.sp  band loop that stays below unity
* ---------------------------------------------------------------
* T(s) = (s/2pi 1M)/((1 + s/2pi 1M)(1 + s/2pi 3M)(1 + s/2pi 30M)) peaks at
* -2.513 dB and never reaches unity, so it has no crossing and reads the
* margin of a loop that cannot oscillate.
* expect: pm_deg = 180 +- 0.001
* expect: crossover_hz = 0 +- 0.001
* expect: unity_crossings = 0
* expect: highest_db = -2.513 +- 0.05

* ---------------------------------------------------------------
* Loop
* ---------------------------------------------------------------
.param t0=1 f1=1meg f2=3meg f3=30meg rin=10k rout=10k twopi=6.283185307179586
.param inj_v=1 inj_i=0

Rin      x   0    {rin}
Ein      n1  0    x 0 {-t0*(rin + rout)/rin}
C1       n1  n2   {1/(twopi*f1*1k)}
R1       n2  0    1k
E2       n3  0    n2 0 1
R2       n3  n4   1k
C2       n4  0    {1/(twopi*f2*1k)}
E3       n5  0    n4 0 1
R3       n5  n6   1k
C3       n6  0    {1/(twopi*f3*1k)}
Eout     n7  0    n6 0 1
Rout     n7  y    {rout}

* break, driving side y, loaded side x
Vinj     y   x    dc 0 ac {inj_v}
Iinj     0   x    dc 0 ac {inj_i}

.control
ac dec 100 1k 10g
let loop_tv = -v(y)/v(x)
set loop_plot = $curplot

alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 100 1k 10g
let loop_tv = {$loop_plot}.loop_tv
let loop_i2 = i(vinj)
set loop_band
.endc

.include ../../bench/loopgain.inc

.end
