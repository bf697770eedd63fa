loop gain case: two-pole loop, output loading
* ---------------------------------------------------------------
* meas_loopgain_two_pole.sp  two poles, output loaded by the input
* ---------------------------------------------------------------
* T(s) = 100/((1 + s/2pi 10k)(1 + s/2pi 1M)), crossing 786.1 kHz
* expect: pm_deg = 52.558 +- 0.1
* expect: crossover_hz = 786105 +- 2000
* expect: unity_crossings = 1
* The gain falls monotonically above the crossing, so the peak is the
* level at three times the crossover, -15.62 dB.
* expect: peak_db = -15.622 +- 0.05

* ---------------------------------------------------------------
* Loop
* ---------------------------------------------------------------
* Rout equals Rin, so the loaded gain is half the open-circuit gain and a
* single voltage injection would read about twice the return ratio.
.param t0=100 f1=10k f2=1meg rin=10k rout=10k twopi=6.283185307179586
.param inj_v=1 inj_i=0

Rin      x   0    {rin}
Ein      n1  0    x 0 {-t0*(rin + rout)/rin}
R1       n1  n2   1k
C1       n2  0    {1/(twopi*f1*1k)}
E2       n3  0    n2 0 1
R2       n3  n4   1k
C2       n4  0    {1/(twopi*f2*1k)}
Eout     n5  0    n4 0 1
Rout     n5  y    {rout}

* break, driving side y, loaded side x
Vinj     y   x    dc 0 ac {inj_v}
Iinj     0   x    dc 0 ac {inj_i}

.control
ac dec 100 1 1g
let loop_tv = -v(y)/v(x)
set loop_plot = $curplot

alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 100 1 1g
let loop_tv = {$loop_plot}.loop_tv
let loop_i2 = i(vinj)
.endc

.include ../../bench/loopgain.inc

.end
