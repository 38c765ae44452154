# Model records

These records come from the behavioural model with the typical parameter set (model/typical.params, fitted at tt by `make model_typical`), written by `make model_records`. Every figure in the tables is a model figure, and the text names the bench of each transistor figure that it quotes. The supply is 3.3 V and DVDD 1.2 V at 27 C unless a sweep says otherwise.

## Supply ripple and output impedance

![Supply ripple and output impedance (model)](model_ripple_impedance.png)

| Load | PSRR at 100 kHz | Zout at 10 Hz | Zout at 100 kHz | Largest Zout | at |
|---|---|---|---|---|---|
| 0.1 mA | 24.39 dB | 0.546 ohm | 42.338 ohm | 484.19 ohm | 1.41 MHz |
| 5 mA | 29.06 dB | 0.546 ohm | 1.166 ohm | 75.42 ohm | 8.91 MHz |

The loop, the output pole and the ripple share follow the load through the pass device's current, fitted at 0.1 and 5 mA. In the model bench's AC runs at tt (`signoff sim signoff/cuneo_rail.toml model --corner tt`) the transistors give 41.8 ohm at 100 kHz and 0.1 mA, a largest output impedance of 483.6 ohm at 1.26 MHz at that load, and a PSRR at 100 kHz of 25.30 dB at 0.1 mA and 27.46 dB at 5 mA.

The model holds its output impedance at rout below its loop pole at every load, while the transistors give 2.39 ohm at 10 Hz and 0.1 mA, so at light load the model is up to 12.9 dB low below about 5 kHz. At 5 mA it misses the notch that the transistors' ripple shows near 1 MHz by up to 14.6 dB, and its DC line is the same at every load.

## Load step

The load steps from 0.5 to 5 mA and back with 2 us edges, as in the load_step bench.

| External capacitance | Undershoot |
|---|---|
| 0 pF | 31.44 mV |
| 100 pF | 33.00 mV |

The load_step row gives 30.39 mV for the transistors at tt (`signoff sim signoff/cuneo_rail.toml load_step --corner tt`).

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
