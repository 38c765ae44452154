# Model records

These records come from the behavioural model with the typical parameter set (model/typical.params, fitted at tt by `make model_typical`), written by `make model_records`. Every figure here is a model figure. The supply is 3.3 V and DVDD 1.2 V at 27 C unless a sweep says otherwise.

## Supply ripple and output impedance

![Supply ripple and output impedance (model)](model_ripple_impedance.png)

| Load | PSRR at 100 kHz | Zout at 10 Hz | Zout at 100 kHz | Largest Zout | at |
|---|---|---|---|---|---|
| 0.1 mA | 28.74 dB | 0.546 ohm | 1.257 ohm | 75.11 ohm | 8.91 MHz |
| 5 mA | 28.74 dB | 0.546 ohm | 1.257 ohm | 75.11 ohm | 8.91 MHz |

The model's poles and supply terms are fitted at 5 mA and do not move with load, so the 0.1 mA records repeat the 5 mA ones and do not show the transistors at light load, where the output pole is far lower. At 5 mA the model misses the notch that the transistors' ripple shows near 1 MHz, and its PSRR at 100 kHz is 1 to 1.6 dB better than the transistors' at the corners where it was fitted.

## Output at every code over temperature

![VOUT at every code (model)](model_codes.png)

| Code | VOUT at 27 C | Lowest | Highest | Box TC |
|---|---|---|---|---|
| 0 | 1.0597 V | 1.0586 V | 1.0610 V | 15.3 ppm/C |
| 1 | 1.0768 V | 1.0762 V | 1.0778 V | 10.4 ppm/C |
| 2 | 1.0940 V | 1.0937 V | 1.0946 V | 6.1 ppm/C |
| 3 | 1.1111 V | 1.1111 V | 1.1115 V | 2.5 ppm/C |
| 4 | 1.1283 V | 1.1282 V | 1.1285 V | 2.0 ppm/C |
| 5 | 1.1454 V | 1.1453 V | 1.1459 V | 3.8 ppm/C |
| 6 | 1.1625 V | 1.1623 V | 1.1632 V | 5.4 ppm/C |
| 7 | 1.1797 V | 1.1793 V | 1.1805 V | 6.6 ppm/C |
| 8 | 1.1968 V | 1.1964 V | 1.1977 V | 7.4 ppm/C |
| 9 | 1.2151 V | 1.2147 V | 1.2161 V | 7.8 ppm/C |
| 10 | 1.2334 V | 1.2330 V | 1.2344 V | 7.8 ppm/C |
| 11 | 1.2517 V | 1.2514 V | 1.2527 V | 7.3 ppm/C |
| 12 | 1.2701 V | 1.2697 V | 1.2709 V | 6.5 ppm/C |
| 13 | 1.2884 V | 1.2881 V | 1.2891 V | 5.3 ppm/C |
| 14 | 1.3067 V | 1.3065 V | 1.3073 V | 3.8 ppm/C |
| 15 | 1.3250 V | 1.3249 V | 1.3253 V | 2.2 ppm/C |

## Failures

None of these records misses its check (PSRR at 100 kHz of at least 20 dB at 5 mA, a box TC of at most 150 ppm/C at every code).
