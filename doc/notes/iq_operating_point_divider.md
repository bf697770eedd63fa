# iq: operating point fails in the trim

## 1. Failure

The first iq run at tt stopped inside the trim procedure after 13 minutes. At output code 6 the operating point failed gmin and source stepping, and the transient operating point that ngspice falls back to returned VOUT = 1.077 V instead of about 1.188 V. At output code 7 the transient operating point failed with "timestep too small", so the trim reported no valid VOUT and the bench was void. The same trim runs in every trimmed bench.

## 2. Cause

ngspice reports a singular matrix at the divider string nodes and the internal nodes of the rppd units (for example xdut.xdiv.string50 and n.xdut.xdiv.xr152.nr1#i1). The nodeset on VOUT, TAP and FB does not prevent it for these codes.

## 3. Fix

The sign-off configuration's simulator options set `rshunt=1e12`, which places 1 TOhm from every node to ground, for every bench. With it all 16 output codes converge by dynamic gmin stepping alone, the 16 operating points take 18 s, and VOUT moves by less than 0.1 mV at the codes that converged without it.
