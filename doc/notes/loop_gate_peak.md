# stability: loop-gain peak above the crossover

## 1. Failure

The loop VOUT, C_F, d, mirror, a, second stage, PG, VOUT has a gain of about (C_F/C_C) g_m,pass / (omega C_L), which crosses unity near 100 MHz at 20 mA. Only the d, second-stage and PG poles hold its peak down, and it shows in the regulation loop's gain as a resonance near 25 MHz. The rows gate_peak_full and gate_peak_low bound the highest loop gain from three times the crossover up at -6 dB. The first cut read -4.9 dB at tt, 20 mA.

## 2. Attempts

The attempts and their figures are those of the phase-margin note (stability: phase margin at 50 uA, fast_hot), because each change moved both figures. The best figure at tt, 20 mA is -3.8 dB (R_Z 7.8 kOhm), which costs 9 deg of margin at fast_hot, 50 uA. The design keeps C_F 3 pF and R_Z 13 kOhm, at -1.3 dB.

## 3. Status

gate_peak_full stays open. Extraction adds capacitance at d, which lowers the d pole and raises the peak further, so the row is judged on the extracted core.
