loop gain case: loop blocked at DC that rises through unity
* ---------------------------------------------------------------
* meas_loopgain_band.sp  band loop, up and down through unity
* ---------------------------------------------------------------
* T(s) = 10 (s/2pi 1M)/((1 + s/2pi 1M)(1 + s/2pi 3M)(1 + s/2pi 30M)) rises
* through unity at 100.6 kHz and falls through it at 23.43 MHz, where the
* margin is 61.75 deg. Its highest gain is 17.49 dB.
* expect: pm_deg = 61.750 +- 0.2
* expect: crossover_hz = 23430497 +- 150000
* expect: unity_crossings = 2
* expect: highest_db = 17.487 +- 0.05

* ---------------------------------------------------------------
* Loop
* ---------------------------------------------------------------
.param t0=10 f1=1meg f2=3meg f3=30meg rin=10k rout=10k twopi=6.283185307179586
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
