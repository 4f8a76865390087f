### Behavioural model against the transistor-level core at typical (full benches of make lna-typ)

| figure | tolerance | transistor | model | worst difference | at | margin | verdict |
|---|---|---|---|---|---|---|---|
| S21 (dB), 2.4-5.9 GHz | 0.5 | 13.51 to 16.82 | 13.51 to 16.82 | 0.000 | 4.20 GHz | 0.500 | PASS |
| S11 (dB), 2.4-5.9 GHz | 2 | -22.55 to -11.68 | -22.55 to -11.68 | 0.000 | 2.40 GHz | 2.000 | PASS |
| NF (dB, 290 K source), 2.4-5.9 GHz | 0.3 | 3.31 to 4.30 | 3.37 to 4.31 | 0.235 | 2.40 GHz | 0.065 | PASS |
| S21 (dB) at gain=1 (low-gain step) | 0.5 | 11.26 to 14.25 | 11.26 to 14.25 | 0.000 | 2.40 GHz | 0.500 | PASS |
| IIP3 (dBm), two-tone bench | 1 | -3.67 | -3.78 | 0.108 | tt | 0.892 | PASS |
| IP1dB (dBm), single-tone bench | 1 | -15.29 | -15.37 | 0.080 | tt | 0.920 | PASS |
| supply current, bias on (mA, incl. 0.2 mA reference) (relative) | 0.02 | 8.0403 | 8.0403 | 0.000 | op | 0.020 | PASS |
| supply current, gain=1 (mA) (relative) | 0.02 | 8.0403 | 8.0403 | 0.000 | op | 0.020 | PASS |
| supply current, bias_en=0 (mA) (relative) | 0.05 | 0.2115 | 0.2115 | 0.000 | op | 0.050 | PASS |

Simulation time, the same two-tone IIP3 deck (iip3_bench): transistor level 1016.4 s, model 79.6 s, ratio 12.8x.

Vector fit (scikit-rf, started from 2 real + 8 complex poles per state, constant term, 0.1-20 GHz plus the band points); error of the fitted rational function against the band Touchstone:

| state | poles | rms error | max dB err S11 | S21 | S12 | S22 (2.4-5.9 GHz) |
|---|---|---|---|---|---|---|
| on0 | 13 | 1.53e-06 | 0.0000 | 0.0000 | 0.0008 | 0.0000 |
| on1 | 13 | 1.42e-06 | 0.0000 | 0.0000 | 0.0001 | 0.0000 |
| off | 12 | 6.83e-07 | 0.0000 | 0.0017 | 0.0017 | 0.0000 |

Nonlinearity: asat 0.007129 sqrt(W), beta 5008 1/W for IIP3 -3.67 dBm, IP1dB -15.29 dBm. Noise: Te = 199.9 + 197.7 (f/5 GHz)^2 + 0.0 (f/5 GHz)^4 + 25.1 (5 GHz/f)^2 K (NF reference 290.0 K), fit error 0.235 dB over 2.4-5.9 GHz.
