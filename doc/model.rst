.. ---------------------------------------------------------------
.. model.rst  real-number model of the regulator
.. ---------------------------------------------------------------

Real-number model
=================

1. Design
---------

model/ldo.sv describes the regulator as the small-signal gains and
capacitances of its blocks at the operating point, with the large-signal
limits that a load step reaches. It has the circuit's nodes d, a, zc, PG
and VOUT, with VIN and VSS driven. The OTA is a transconductance g_m1
into nodes a and d, limited by its tail current. The mirror diode loads
node d with g_md, and the mirror output delivers g_mm times the voltage
of d into node a. The second stage is a transconductance g_m2 into PG
with output resistance r_o2, limited to ±I_s2. C_C runs from PG to zc
and R_Z from zc to a, and C_F runs from VOUT into node d. The pass
device follows a square law with an output conductance and loads PG with
C_gs and C_gd. C_X runs from PG to VOUT across the pass device, as in
the pass stage. The injector delivers -N·C_B·dV_IN/dt into node a,
lagging by tau_inj, so that its cancellation of C_F is in the model with
the sign and size of each C_B code. The divider is an ideal ratio for
each output code, and VOUT carries the 100 pF on-die load and the load
current.

The model has the regulator's two loops. The regulation loop runs from
VOUT through the divider, the OTA and the second stage to the pass
device. The gate loop runs from VOUT through C_F, node d and the mirror
into node a, and on through the second stage to PG. C_X closes a local
loop around the pass device, which damps the gate loop at full load,
and R_Z and C_C set the gate loop's zero. None of the three carries a
fixed value in the model. Each is read from the circuit at the corner of
use.

Every parameter of the core comes from the extracted ldo_core at the
same corner and VIN, with its nodes d, a, zc, PG, VOUT_CF and TAP held
at the regulator's levels (section 4). The core's capacitances between
these nodes are kept as measured, in both directions, because the MOS
transcapacitances are not reciprocal. A rise at node a takes current
from the pair's a side and, through the common tail, returns part of it
on the d side, which the model carries as g_tail. The pass stage, the
bank and the divider are probed from their schematics, and C_X is
probed apart from the pass device, so that C_gd holds the device's own
capacitance alone.

The bias lines of the OTA's tail, its boost sinks and the second stage's
sink follow VIN, so these sinks draw current from nodes a, d and PG in
step with the supply. At node d that current flows through the mirror
diode and moves d off VIN, which changes the current that C_F draws and
so the C_B code at which the injector cancels it. The model carries this
current at each node as a conductance g_sv and a capacitance C_sv to VIN
in the sinks' place. Both are taken at 100 kHz, so the supply current is
an estimate at other frequencies (section 7).

Nodes a, d and zc are written as deviations from their balanced levels
and are referred to VIN, because they sit one PMOS gate voltage below VIN
and follow it. The output resistances r_o1 and r_o2, the mirror and the
node capacitances C_a and C_d return to VIN, since the PMOS loads and
the PMOS gates that set them are tied there.

2. Node equations
-----------------

The six states are x_d = v(d) - V_IN, x_a = v(a) - V_IN and
x_z = v(zc) - V_IN (all three zero at balance), v_PG, v_OUT and the
injector current i_J into node a. Each equation is the current balance
of one node, in which C(X) stands for the current that leaves node X
through its capacitors and couplings::

    node d   C(d)  = -g_md x_d - i_p + g_tail x_a - g_sv,d dV - C_sv,d dV_IN/dt
    node a   C(a)  = -g_mm x_d + i_p - x_a / r_o1 - (x_a - x_z) / R_Z + i_J
                     - g_sv,a dV - C_sv,a dV_IN/dt
    node zc  C(zc) = (x_a - x_z) / R_Z
    PG       C(PG) = i_2 - g_sv,PG dV - C_sv,PG dV_IN/dt
    VOUT     C(VOUT) = I_pass - I_load
    injector tau_inj di_J/dt = -i_J - N C_B dV_IN/dt

where dV = V_IN - V_IN,op and V_IN,op is VIN at the DC operating point.
The named capacitors are C_d and C_a (to VIN), C_F (d to VOUT), C_C (zc
to PG), C_gs (PG to VIN), C_gd and C_X (PG to VOUT) and C_out (VOUT to
VSS). A coupling c_X_Y adds c_X_Y (dv_X/dt - dv_Y/dt) to C(X) alone. The
branch currents are::

    i_p     = (I_tail / 2) tanh(g_m1 (V_ref - beta v_OUT) / I_tail)
    i_2     = I_s2 tanh((-g_m2 x_a - (v_PG - V_IN + V_sg,op) / r_o2) / I_s2)
    V_sg,op = V_tp + sqrt(2 I_op / k_p)

i_p is the pair's half-difference current, so the OTA delivers g_m1 times
the input difference at small signal and at most I_tail. beta is the
divider ratio of the output code. V_sg,op is the pass device's gate drive
at I_op, where the second stage is balanced.

The pass current, with V_ov = V_IN - v_PG - V_tp, V_sd = V_IN - v_OUT and
lambda = g_dsp / I_op, is::

    I_pass = (k_p / 2) V_ov^2 (1 + lambda (V_sd - V_ov))    V_sd >= V_ov > 0
    I_pass = k_p (V_ov V_sd - V_sd^2 / 2)                   0 < V_sd < V_ov
    I_pass = 0                                              otherwise

Below the mirror pole g_md / (C_d + C_F), the first equation gives a
mirror current of C_F times the rate of change of v(d) - v(VOUT) into
node a, and the injector removes N C_B dV_IN/dt. The two cancel when
N·C_B equals C_F times the share of the supply ripple that reaches d.

C_X makes the pass stage an integrator on C_X inside its local loop,
whose crossover (C_X / (C_X + C_PG)) g_mp / (2 pi C_out) lies far above
the gate loop's, where C_PG is every other capacitance at PG. The gate
loop therefore crosses unity below the PG pole, as given in Regulation
loop, section 6.

MODE selects the full or low-power value of g_m1, r_o1, g_md, g_mm,
g_tail, I_tail, g_m2, r_o2 and I_s2 at the next step. With EN low, PG is
held at VIN, nodes a, d and zc at balance, and the load discharges VOUT.
PG is clamped to 0 V and VIN, and VOUT to 0 V and above.

2.1 Parameters at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The values below were written by the model bench at each sign-off corner
and VIN, in the runs ``signoff sim signoff/ldo.toml model --corner
CORNER --samples 0 -j 1`` of 2026-12-24, at 20 mA in full mode. The
divider ratios, the bank of each code, the couplings and the low-power
values are in the same files.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt 1.6 V
     - tt 2.0 V
     - slow_cold 1.6 V
     - slow_cold 2.0 V
     - fast_hot 1.6 V
     - fast_hot 2.0 V
   * - C_B code (trimmed)
     - 4
     - 4
     - 4
     - 4
     - 3
     - 3
   * - N
     - 4.040
     - 4.041
     - 4.037
     - 4.037
     - 4.030
     - 4.030
   * - tau_inj (ns)
     - 93
     - 88
     - 109
     - 102
     - 76
     - 73
   * - C_F (pF)
     - 3.024
     - 3.024
     - 3.317
     - 3.317
     - 2.730
     - 2.730
   * - C_C (pF)
     - 3.553
     - 3.553
     - 3.898
     - 3.898
     - 3.208
     - 3.208
   * - R_Z (kOhm)
     - 23.92
     - 23.92
     - 26.11
     - 26.11
     - 21.78
     - 21.78
   * - C_X (pF)
     - 8.021
     - 8.021
     - 8.818
     - 8.818
     - 7.223
     - 7.223
   * - C_gs (pF)
     - 9.09
     - 8.98
     - 8.89
     - 8.78
     - 9.30
     - 9.19
   * - C_gd (pF)
     - 1.24
     - 1.03
     - 1.18
     - 0.99
     - 1.32
     - 1.07
   * - g_m1 (uS)
     - 33.7
     - 35.6
     - 30.0
     - 32.0
     - 38.2
     - 39.9
   * - r_o1 (MOhm)
     - 1.44
     - 1.71
     - 1.75
     - 2.09
     - 1.11
     - 1.33
   * - g_md (uS)
     - 56.6
     - 58.3
     - 52.4
     - 54.4
     - 60.7
     - 62.1
   * - g_mm (uS)
     - 55.8
     - 57.7
     - 51.8
     - 53.9
     - 59.7
     - 61.3
   * - g_tail (uS)
     - 0.194
     - 0.176
     - 0.168
     - 0.157
     - 0.225
     - 0.193
   * - I_tail (uA)
     - 2.92
     - 3.07
     - 2.20
     - 2.34
     - 3.94
     - 4.10
   * - g_m2 (uS)
     - 639
     - 665
     - 584
     - 613
     - 694
     - 716
   * - r_o2 (kOhm)
     - 156
     - 192
     - 169
     - 216
     - 138
     - 163
   * - I_s2 (uA)
     - 89.1
     - 95.5
     - 66.7
     - 72.7
     - 121.2
     - 128.1
   * - g_sv,d (uS)
     - 11.91
     - 12.13
     - 11.37
     - 11.69
     - 12.12
     - 12.20
   * - C_sv,d (pF)
     - 4.29
     - 4.55
     - 2.80
     - 3.01
     - 6.59
     - 6.92
   * - g_sv,a (uS)
     - 12.23
     - 12.47
     - 11.73
     - 12.07
     - 12.37
     - 12.51
   * - C_sv,a (pF)
     - 4.15
     - 4.44
     - 2.45
     - 2.70
     - 6.62
     - 6.96
   * - g_sv,PG (uS)
     - 116
     - 119
     - 108
     - 112
     - 120
     - 122
   * - C_sv,PG (pF)
     - 36.3
     - 39.1
     - 21.6
     - 23.9
     - 59.5
     - 63.0
   * - g_mp (mS)
     - 118
     - 123
     - 124
     - 129
     - 111
     - 116
   * - k_p (A/V²)
     - 0.350
     - 0.379
     - 0.384
     - 0.413
     - 0.307
     - 0.334
   * - V_tp (V)
     - 0.576
     - 0.582
     - 0.687
     - 0.692
     - 0.444
     - 0.452

The C_B code is the one that the trim on the extracted regulator chose,
with output code 9 at every point. C_F, C_C, R_Z and C_X follow the
corners of the MIM and rppd passives. C_sv,PG is large because the bias
of the second stage's sink carries a ripple in quadrature with VIN,
about half of it from the mode-change filter, and M6's g_m turns it
into current.

3. Integration
--------------

The model steps at DT with the trapezoidal rule, linearized about the
last state, so that each step is one solve of the 6 x 6 system::

    (M / DT - J / 2) dx = f(x, u(t + DT/2)) + b (V_IN(t + DT) - V_IN(t)) / DT

where M holds the capacitances, J is the Jacobian of the node currents
f and b holds the VIN coupling. The rule is A-stable, so the step sets
the accuracy and not the stability. The default DT is 0.1 ns. The
testbench and the rejection run use 0.5 ns, because this changed the load
step's undershoot by 0.02 mV and the 100 kHz rejection by less than
0.001 dB against 0.1 ns, at a fifth of the run time.

At the first step after time 0 with EN high, the model finds its DC
operating point by backward-Euler steps that grow from 1 ns to 1 ms,
which is Newton's method once the step is long. It prints a warning if
this has not converged after 200 steps.

4. Interface
------------

The module's ports are given below.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vin
     - input real
     - supply, V
   * - iload
     - input real
     - load current drawn from VOUT, A
   * - en
     - input logic
     - 1 enables the regulator
   * - mode
     - input logic
     - 1 full, 0 low power
   * - trim_out
     - input logic [3:0]
     - output code, selects divider_ratio_N
   * - trim_cb
     - input logic [2:0]
     - C_B code, selects cb_N
   * - vout
     - output real
     - VOUT, V
   * - pg
     - output real
     - pass gate, V

The module parameter DT (s) is the time step. An unknown level on en,
mode or a trim input stops the run.

The parameters are read at time 0 from the file given by ``+params=FILE``,
one ``name value`` pair a line in SI units, with ``#`` starting a comment.
A missing file, a missing, unknown or repeated name, a value that is not a
plain number, a non-positive named capacitance, resistance, current,
k_p, g_md, g_mm or tau_inj, or a negative capacitance to VIN or VSS ends
the run with ``$fatal``. The run also stops when sqrt(2 k_p I_op)
and g_mp differ by more than 20 %, because both describe the pass device
at I_op and must come from the same block run. The names are listed
below.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Quantity
   * - vref
     - V
     - reference
   * - divider_ratio_0 to divider_ratio_15
     - 1
     - TAP over VOUT for each output code
   * - cb_0 to cb_7
     - F
     - total C_B for each C_B code
   * - injector_gain
     - 1
     - mirror gain N of the injector
   * - injector_tau
     - s
     - lag tau_inj of the injector current, positive
   * - cf, cc, rz, cout
     - F, F, Ohm, F
     - C_F, C_C, R_Z and the on-die load of 100 pF
   * - gm1_full, gm1_low
     - S
     - OTA transconductance g_m1
   * - ro1_full, ro1_low
     - Ohm
     - OTA output resistance at node a
   * - ca, cd
     - F
     - capacitance of node a and node d, returned to VIN
   * - gmd_full, gmd_low
     - S
     - conductance g_md of node d, the mirror diode's g_m with every g_ds there
   * - gmm_full, gmm_low
     - S
     - mirror output g_mm, current into a per volt at d
   * - gtail_full, gtail_low
     - S
     - g_tail, current into d per volt at a through the pair's tail
   * - itail_full, itail_low
     - A
     - OTA tail current
   * - gm2_full, gm2_low
     - S
     - second-stage transconductance
   * - ro2_full, ro2_low
     - Ohm
     - second-stage output resistance at PG
   * - is2_full, is2_low
     - A
     - largest second-stage sink or source current
   * - sink_vin_d, sink_vin_a, sink_vin_pg
     - S
     - g_sv of the sinks at d, a and PG, current drawn per volt of VIN
   * - sink_vin_cap_d, sink_vin_cap_a, sink_vin_cap_pg
     - F
     - C_sv of the same sinks, current drawn per dV_IN/dt, either sign
   * - c_X_Y for X and Y among d, a, zc, pg and vout
     - F
     - charge on X per volt on Y, beyond C_F and C_C, either sign
   * - c_zc_vin, c_zc_vss, c_pg_vss, c_vout_vin, c_vout_vss
     - F
     - capacitance of zc, PG and VOUT to the rails, beyond the named ones
   * - gmp, gdsp
     - S
     - pass device g_m and g_ds at I_op
   * - cgs, cgd
     - F
     - pass device gate capacitances, C_gd without C_X
   * - cx
     - F
     - C_X from PG to VOUT
   * - kp, vtp
     - A/V², V
     - pass current law
   * - iop
     - A
     - pass current at which gmp and gdsp were taken

The model bench writes these from three runs at the corner and VIN of
use. The regulator with the extracted core is trimmed, and its levels at
20 mA in full mode and at 1 mA in low power are taken. The extracted
ldo_core then runs alone with VIN, TAP, PG, VOUT_CF and its nets d, a and
zc held by sources at those levels, and one source at a time is driven at
100 kHz. The current that the core delivers into each held node per
volt at the driven one gives, by its real part, g_m1 (TAP), g_md, g_mm
and g_tail (d and a), r_o1, R_Z, g_m2 and r_o2, and, by its imaginary
part over omega, C_F, C_C, the couplings and the node capacitances. What
VIN delivers beyond the named elements is the sinks' supply current, and
what the bank's plates (driven apart from VIN) deliver into a gives N
and tau_inj at the trimmed C_B code. I_tail and I_s2 are the operating
currents of the input pair and of the second stage's sink. The pass
device, the bank of each code and the divider of each code are probed
alone from their schematics. C_X is read from the MIM units of ldo_pass
alone, and C_gd is the pass stage's gate-to-VOUT capacitance less C_X. The bench stops when the held core carries
more than 10 nA into a held node at DC, which would mean that it does
not sit at the regulator's operating point.

model/psr_run.sv is the top of the rejection run. It takes the plusargs
below, holds the DC level for 5 us, applies a sine to VIN, lets it run
for at least 10 us of whole periods and then takes a single-bin DFT of
VOUT over at least 10 us of whole periods.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +params=FILE
     - none
     - parameter file
   * - +vin=V
     - 1.8
     - DC supply
   * - +iload=A
     - 20e-3
     - load current
   * - +mode=0|1
     - 1
     - mode
   * - +trim_out=N
     - 8
     - output code
   * - +trim_cb=N
     - 4
     - C_B code
   * - +freq=Hz
     - 100e3
     - frequency of the supply sine
   * - +amp=V
     - 10e-3
     - amplitude of the supply sine

It prints one line ``model_psr_db = X`` (20 log10 of the VOUT amplitude
over the VIN amplitude) and one line ``model_vout_v = X`` (the mean of
VOUT over the window), and ends with ``$finish``. It ends with ``$fatal``
when VOUT lies outside 0.5 to 1.5 V before the sine or at any sample of
the window, and when the rms of VOUT less its mean and the sine at the
drive frequency exceeds a tenth of that sine's rms, because an
oscillation of the model or a transient that has not died out would
otherwise be read as a rejection. A run at 100 kHz takes about 7 s, and lower frequencies take
longer in proportion to their period.

The step is the parameter DT of psr_run, 0.5 ns unless it is set when
compiling (``iverilog -g2012 -Ppsr_run.DT=1e-8``). A step longer than
2.5 us stretches the DC wait to two steps, because the model finds its
operating point at its first step. Far from 100 kHz the step is scaled
to the frequency, as given in Records of the real-number model, section 2.

model/step_run.sv steps the load from a low to a high current and back,
with a linear edge and a hold after each edge. It takes +params, +vin,
+mode, +trim_out and +trim_cb as psr_run does, and the plusargs below.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Meaning
   * - +low=A
     - 50e-6
     - load before and after the step
   * - +high=A
     - 20e-3
     - load during the step
   * - +edge=S
     - 1e-6
     - duration of each edge
   * - +hold=S
     - 20e-6
     - hold after each edge

It prints ``model_vout_v`` at the low load, ``model_undershoot_mv`` below
that level, ``model_overshoot_mv`` above the level at the high load before
the falling edge, ``model_load_regulation_mv``,
``model_recovery_error_mv`` at the end of the run, and
``model_ripple_high_mv`` and ``model_ripple_low_mv``, the spread of VOUT
over the last 5 us of each hold. It ends with ``$fatal``
when VOUT lies outside 0.5 to 1.5 V at DC or at the end, or when it falls
to 0 V or reaches VIN during the step.

5. Use
------

The testbench and the checks of the parameter file run with::

    make model-test

which is part of ``make unit-test`` and ``make test``. It needs Icarus
Verilog 13 (``iverilog -g2012``). One rejection run is::

    iverilog -g2012 -o build/model/psr_run model/ldo.sv model/psr_run.sv
    vvp -n build/model/psr_run +params=FILE +vin=1.6 +trim_cb=4

The records too long for CI (rejection from 10 Hz to 100 MHz, the C_B
trim at each corner and the load steps) are made by ``make model-records``
from the parameter files of a model run, and are given in Records of the
real-number model. They were last made with ``python3 model/records.py
RUN --jobs 1`` on 2026-12-24, on the parameter files of section 2.1.
Every run of them settled, the 10 mV sine at 20 MHz near the peak of the
model's supply gain included.

6. Tests
--------

model/tb_ldo.sv reads tests/cases/model_params.txt, a parameter set
estimated from the leaf netlists and the loop analysis at tt. It is a
test input and not the result of a block run. Its compensation is the
drawn one (C_X of 8 pF, R_Z of 24 kOhm, C_C of 47 units). Its injector
is ideal (tau_inj of 1 ns), its mirror output equals its diode, its
sinks draw no supply current, and it has no tail term and no couplings
beyond the named capacitors. Five copies of the model run side by side at VIN 1.8 V, output code 8 and C_B code 4
unless stated. The checks, their limits and the results of the present
revision are given below.

.. list-table::
   :header-rows: 1

   * - Check
     - Condition
     - Limit
     - Result
   * - dc_vout_code_8, _0, _15
     - 1 mA, full mode, code 8 for 5 us, then 0 and 15 for 10 us each
     - vref / divider_ratio ± 2 mV
     - 1199.27, 1160.74, 1235.15 mV
   * - load_step_rise
     - 0.1 to 20 mA in 1 us
     - at most 5 mV above the level before the step
     - 0 mV
   * - load_step_undershoot
     - same step
     - 50 to 75 mV
     - 51.5 mV
   * - load_step_recovered
     - 7 us after the step
     - within 2 mV of the level before it
     - 0.12 mV
   * - mode_full_to_low_excursion, mode_low_to_full_excursion
     - 2 mA, MODE changed and held for 12 us
     - at most 20 mV
     - 1.18 mV, 0.89 mV
   * - psr_100k_match_gain_over_far
     - 20 mA, 10 mV at 100 kHz, C_B code 4 (N·C_B = C_F) against code 0 (40 % short)
     - at least 10 dB
     - 18.8 dB (-49.7 against -30.9 dB)
   * - psr_100k_match_vout
     - same run, code 4
     - 1199.17 mV ± 2 mV
     - 1199.17 mV

The 2 mV limit is below half of one output code. The undershoot window
comes from the loop's parameters. The outer loop answers within
C_F / (beta g_m1) = 0.10 us, and C_C must be charged fast enough to move
the pass gate at (dI/dt) / sqrt(2 k_p I), which needs an error at VOUT of
C_C (dV_sg/dt) / (beta g_m1). That need, filtered by the loop's time
constant over the ramp, peaks at 50 mV, which is the lower limit. The
finite second-stage gain, the mirror pole and the capacitance of PG can
only add to the error, and the upper limit is 1.5 times the estimate.
C_X passes the fall of VOUT to PG ahead of the loop, so the result lies
close to the lower limit. The same test file with C_C of 41 units, R_Z
of 13 kOhm and C_X of 1 aF gives 64.2 mV (tb_ldo run on 2026-12-24).

The checks were tried against changed parameter files and a changed
model, which are not part of the target, with the test file's earlier
compensation (C_C of 41 units and R_Z of 13 kOhm), before the model had
C_X. Halving g_m1, g_m2 or C_C gave
undershoots of 80.5, 81.5 and 96.3 mV, and doubling C_C or C_gs gave 104.5
and 94.8 mV. Doubling g_m1 or C_F made the loop oscillate, which failed the
output-code and mode checks. Doubling N gave -15.6 dB and a reversed
injector sign -1.9 dB of improvement, and the ratio of code 1 in place of
code 0 gave 1165.4 mV. A k_p off by a factor of 2 stopped the run at the
g_mp check.

The target also runs psr_run once with the test file and checks that it
prints one rejection line and one level line. It then runs the model on
a missing file, on tests/cases/model_params_garbled.txt, on the test file
without cout and on the test file with an extra name, and fails unless
each run exits non-zero with the expected message. The whole target takes
about 45 s on one core.

7. Limits
---------

The model has no soft-start, bias start-up or ready signal, so a rising
EN starts the loop from PG at VIN with the OTA at its tail limit, and its
start-up is not that of the circuit. The divider's feed-forward capacitor,
the soft-start network between TAP and FB and the REF source resistance
are left out, so FB is beta·VOUT at every frequency. The pass device has
no weak inversion, and its square law gives more g_m at 0.1 mA than the
circuit, which makes the model's undershoot smaller than the transistor
figure. The OTA has no offset.

The core's parameters are the extracted core's admittances between the
model's nodes at 100 kHz, read as a conductance and a capacitance each.
Away from 100 kHz they are estimates. The sinks' supply current in
particular follows bias lines that are filtered and coupled to VIN, so
it is a band-pass in the circuit: with the nodes held, VIN draws about
1 uS from node d at 1 kHz, 12 uS near 100 kHz and 5 uS at 10 MHz (tt,
VIN 2.0 V), while the model's conductance and capacitance hold the
100 kHz value and let the quadrature part grow with frequency. Above
about 1 MHz the model's supply gain is therefore not a figure of the
circuit. These figures come from copies of the core deck of ``signoff
sim signoff/ldo.toml model --corner tt --samples 0 -j 1`` (2026-12-23)
swept with ngspice outside sign-off.

With C_X the model's gate loop is damped as the circuit's is. At tt,
VIN 2.0 V and 20 mA, broken at C_F's VOUT plate, it crosses unity at
12.0 MHz with 62.3 degrees, against 11.9 MHz and 63.6 degrees for the
extracted regulator (Regulation loop, section 6), and over the six
points of section 2.1 it crosses at 9.4 to 13.2 MHz with 59.4 to 71.1
degrees. Its closed-loop poles there lie at 13.8 to 17.4 MHz with a Q of
0.92 to 1.18. The model's supply gain still peaks at +10.0 to +20.0 dB
near 22 MHz, against +5.1 dB at 17.4 MHz for the extracted regulator at
tt, VIN 2.0 V, because C_sv,d and C_sv,a carry the quadrature current of
100 kHz up to 20 MHz. With those two set to zero the model peaks at +4.4
to +5.8 dB at 15.6 to 18.6 MHz (+5.4 dB at 17.7 MHz at tt, VIN 2.0 V).
The figures of this paragraph come from the model's equations
linearized at the operating point of each parameter file of section 2.1
and solved outside sign-off. At 100 kHz that linear solution agrees with
psr_run within 0.01 dB.

The quadrature part of the pair's transconductance, a lag of 2 degrees
at 100 kHz, is left out. The parameters of the tests are estimates. The model bench
(model/bench.py, bench ``model`` of signoff/ldo.toml) writes a parameter
file at each corner and VIN and compares the model's 100 kHz rejection
with the transistor level, as given in the design-failure note on the
model's rejection.
