loop gain case: inner resonance well above the crossover
* ---------------------------------------------------------------
* meas_loopgain_gate_peak.sp  resonance above the crossover
* ---------------------------------------------------------------
* T(s) = 100 N(s)/((1 + s/2pi 1k)(1 + s/2pi 20M)), where the biquad N(s) has
* zeros at 2 MHz with Q 0.5 and poles at 2 MHz with Q 5. One crossing at
* 100.5 kHz (95.46 deg). Above 301.5 kHz the gain peaks at -6.05 dB on the
* 100 points a decade grid (-6.02 dB between points) near 2 MHz.
* expect: pm_deg = 95.458 +- 0.2
* expect: crossover_hz = 100495 +- 700
* expect: unity_crossings = 1
* expect: peak_db = -6.045 +- 0.1

* ---------------------------------------------------------------
* Loop
* ---------------------------------------------------------------
.param t0=100 f1=1k fr=2meg qz=0.5 qp=5 f2=20meg rin=10k rout=10k twopi=6.283185307179586
.param inj_v=1 inj_i=0

* N(s) = 1 - (1 - qp/qz) B(s), with B(s) the unity-peak band-pass of a
* series RLC read across its resistor
.param cb=1n lb={1/((twopi*fr)^2*cb)} rb={sqrt(lb/cb)/qp} kb={1 - qp/qz}

Rin      x   0    {rin}
Ein      n1  0    x 0 {-t0*(rin + rout)/rin}
R1       n1  n2   1k
C1       n2  0    {1/(twopi*f1*1k)}
E2       n3  0    n2 0 1
Lb       n3  n4   {lb}
Cb       n4  n5   {cb}
Rb       n5  0    {rb}
Bsum     n6  0    V = v(n3) - {kb}*v(n5)
R3       n6  n7   1k
C3       n7  0    {1/(twopi*f2*1k)}
Eout     n8  0    n7 0 1
Rout     n8  y    {rout}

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
