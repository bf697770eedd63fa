.. ---------------------------------------------------------------
.. model.rst  real-number model of the regulator
.. ---------------------------------------------------------------

Real-number model
=================

1. Design
---------

model/ldo.sv describes the regulator as the small-signal gains and poles
of its blocks, with the large-signal limits that a load step reaches. The
OTA is a transconductance g_m1 into node a, limited by its tail current,
with the mirror diode's node d as a separate pole. The second stage is a
transconductance g_m2 into PG with output resistance r_o2, limited to
±I_s2. C_C in series with R_Z runs from PG to node a, and C_F from VOUT
into node d. The pass device follows a square law with an output
conductance, and it loads PG with C_gs and C_gd. The injector delivers
-N·C_B·dV_IN/dt into node a, so that its cancellation of C_F is in the
model with the sign and size of each C_B code. The divider is an ideal
ratio for each output code, and VOUT carries the 100 pF on-die load and
the load current.

The injector's current lags N·C_B·dV_IN/dt by the time constant
tau_inj of the bank's CGS node and the injector mirror. The second
stage's sink current grows by g_sv per volt of VIN above its level at the
DC operating point, because its bias follows VIN and its drain
conductance returns to VSS. The ripple of the sink's bias is partly in
quadrature with VIN, about half of it from the mode-change filter of the
bias block, so the sink also draws C_sv dV_IN/dt. Both paths set the
floor of the rejection at the best C_B code, since they are out of phase
with the C_F current that the injector cancels.

Nodes a and d are written as deviations from their balanced levels and
are referred to VIN, because both sit one PMOS gate voltage below VIN and
follow it. The output resistances r_o1 and r_o2 and the node capacitances
C_a and C_d return to VIN, since the PMOS loads and the PMOS gates that
set them are tied there. Capacitance of node a or d to VSS would draw
supply current into the node and move the best C_B code. It is left out,
since at those nodes the leaf netlists tie only drains and wiring to VSS.

2. Node equations
-----------------

The six states are x_d = v(d) - V_IN and x_a = v(a) - V_IN (both zero at
balance), v_C across C_C (PG side minus the R_Z side), v_PG, v_OUT and the
injector current i_J into node a. Each equation is the current balance
of one node::

    node d   (C_d + C_F) dx_d/dt - C_F dv_OUT/dt = -g_md x_d - i_p - C_F dV_IN/dt
    node a   C_a dx_a/dt = -g_md x_d + i_p - x_a / r_o1 - i_Z + i_J
    injector tau_inj di_J/dt = -i_J - N C_B dV_IN/dt
    C_C      C_C dv_C/dt = -i_Z
    PG       (C_gs + C_gd) dv_PG/dt - C_gd dv_OUT/dt
                 = i_2 + i_Z - g_sv (V_IN - V_IN,op) + (C_gs - C_sv) dV_IN/dt
    VOUT     (C_out + C_F + C_gd) dv_OUT/dt - C_F dx_d/dt - C_gd dv_PG/dt
                 = I_pass - I_load + C_F dV_IN/dt

The branch currents are::

    i_p     = (I_tail / 2) tanh(g_m1 (V_ref - beta v_OUT) / I_tail)
    i_Z     = (x_a + V_IN - v_PG + v_C) / R_Z
    i_2     = I_s2 tanh((-g_m2 x_a - (v_PG - V_IN + V_sg,op) / r_o2) / I_s2)
    V_sg,op = V_tp + sqrt(2 I_op / k_p)

i_p is the pair's half-difference current, so the OTA delivers g_m1 times
the input difference into node a at small signal and at most I_tail.
beta is the divider ratio of the output code. V_sg,op is the pass
device's gate drive at I_op, where the second stage is balanced, and
V_IN,op is VIN at the DC operating point.

The pass current, with V_ov = V_IN - v_PG - V_tp, V_sd = V_IN - v_OUT and
lambda = g_dsp / I_op, is::

    I_pass = (k_p / 2) V_ov^2 (1 + lambda (V_sd - V_ov))    V_sd >= V_ov > 0
    I_pass = k_p (V_ov V_sd - V_sd^2 / 2)                   0 < V_sd < V_ov
    I_pass = 0                                              otherwise

Below the mirror pole g_md / (C_d + C_F), the first equation gives a
mirror current of C_F dV_IN/dt into node a, and the injector removes
N C_B dV_IN/dt. The two cancel when N·C_B equals C_F.

MODE selects the full or low-power value of g_m1, r_o1, g_md, I_tail,
g_m2, r_o2 and I_s2 at the next step. With EN low, PG is held at VIN,
nodes a and d at balance, and the load discharges VOUT. PG is clamped to
0 V and VIN, and VOUT to 0 V and above.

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
plain number, or a non-positive capacitance, resistance, current, k_p,
g_md or tau_inj ends the run with ``$fatal``. The run also stops when sqrt(2 k_p I_op)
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
     - g_m of the OTA mirror diode at node d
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
   * - sink_vin
     - S
     - growth g_sv of the second-stage sink per volt of VIN
   * - sink_vin_cap
     - F
     - growth C_sv of the second-stage sink per dV_IN/dt, either sign
   * - gmp, gdsp
     - S
     - pass device g_m and g_ds at I_op
   * - cgs, cgd
     - F
     - pass device gate capacitances
   * - kp, vtp
     - A/V², V
     - pass current law
   * - iop
     - A
     - pass current at which gmp and gdsp were taken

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
the window. A run at 100 kHz takes about 7 s, and lower frequencies take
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
real-number model.

6. Tests
--------

model/tb_ldo.sv reads tests/cases/model_params.txt, a parameter set
estimated from the leaf netlists and the loop analysis at tt. It is a
test input and not the result of a block run. Its injector is ideal
(tau_inj of 1 ns) and its sink has no supply dependence. Five copies of
the model run side by side at VIN 1.8 V, output code 8 and C_B code 4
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
     - 64.2 mV
   * - load_step_recovered
     - 7 us after the step
     - within 2 mV of the level before it
     - 0.12 mV
   * - mode_full_to_low_excursion, mode_low_to_full_excursion
     - 2 mA, MODE changed and held for 12 us
     - at most 20 mV
     - 2.58 mV, 1.73 mV
   * - psr_100k_match_gain_over_far
     - 20 mA, 10 mV at 100 kHz, C_B code 4 (N·C_B = C_F) against code 0 (40 % short)
     - at least 10 dB
     - 19.9 dB (-51.0 against -31.1 dB)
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

The checks were tried against changed parameter files and a changed
model, which are not part of the target. Halving g_m1, g_m2 or C_C gave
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
figure. The OTA has no offset. Node capacitance to VSS at a, d and CGS,
which the extracted core carries from the VSS shields of those tracks,
is left out, and of the bias only the second-stage sink follows VIN. The
supply current that the OTA's tail and boost sinks draw from nodes a and
d is left out as well, which makes the model's rejection at the trimmed
code 1 to 4 dB shallower than that of the schematic regulator. Both g_sv
and C_sv are taken at 100 kHz, so the sink's supply current is an
estimate at other frequencies. The parameters of the tests are
estimates. The model bench (model/bench.py,
bench ``model`` of signoff/ldo.toml) writes a parameter file from block
runs at each corner and VIN and compares the model's 100 kHz rejection
with the transistor level, as given in the design-failure note on the
model's rejection.
