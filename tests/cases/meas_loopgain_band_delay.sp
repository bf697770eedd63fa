loop gain case: band loop with a delay of more than a turn
* ---------------------------------------------------------------
* meas_loopgain_band_delay.sp  band loop with a long delay
* ---------------------------------------------------------------
* The loop of meas_loopgain_band.sp with a delay of 47.42 ns, which adds
* 400 deg of lag at the 23.43 MHz crossing. The margin 61.75 - 400 deg is
* read modulo one turn as 21.75 deg.
* expect: pm_deg = 21.75 +- 0.5
* expect: crossover_hz = 23430497 +- 150000
* expect: unity_crossings = 2
* expect: highest_db = 17.487 +- 0.05

* ---------------------------------------------------------------
* Loop
* ---------------------------------------------------------------
.param td=47.42n t0=10 f1=1meg f2=3meg f3=30meg rin=10k rout=10k twopi=6.283185307179586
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
* matched line as a pure delay
E4       n8  0    n6 0 2
R4       n8  n9   50
Tdelay   n9  0    n10 0 z0=50 td={td}
R5       n10 0    50
Eout     n7  0    n10 0 1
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
