# Model records

These records come from the behavioural model with the typical parameter set (model/typical.params, fitted at tt by `make model_typical`), written by `make model_records`. Every figure in the tables is a model figure, and the text names the bench of each transistor figure that it quotes. The supply is 3.3 V and DVDD 1.2 V at 27 C unless a sweep says otherwise.

## Supply ripple and output impedance

![Supply ripple and output impedance (model)](model_ripple_impedance.png)

| Load | PSRR at 100 kHz | Zout at 10 Hz | Zout at 100 kHz | Largest Zout | at |
|---|---|---|---|---|---|
| 0.1 mA | 23.87 dB | 0.306 ohm | 48.113 ohm | 513.75 ohm | 1.26 MHz |
| 5 mA | 29.70 dB | 0.306 ohm | 1.153 ohm | 84.08 ohm | 8.91 MHz |

The loop, the output pole and the ripple share follow the load through the pass device's current, fitted at 0.1 and 5 mA. In the model bench's AC runs at tt (`signoff sim signoff/cuneo_rail.toml model --corner tt`) the transistors give a PSRR at 100 kHz of 25.34 dB at 0.1 mA and 27.66 dB at 5 mA.

The model holds its output impedance at rout below its loop pole at every load, while the transistors give 1.476 ohm at 10 Hz and 0.1 mA, so at light load the model is up to 13.7 dB low at low frequency. At 5 mA it misses the notch that the transistors' ripple shows near 1 MHz by up to 16.6 dB, and its DC line is the same at every load.

## Load step

The load steps from 0.5 to 5 mA and back with 2 us edges, as in the load_step bench.

| External capacitance | Undershoot |
|---|---|
| 0 pF | 34.97 mV |
| 100 pF | 36.67 mV |

The load_step row gives 34.03 mV for the transistors at tt (`signoff sim signoff/cuneo_rail.toml load_step --corner tt`).

## Output at every code over temperature

![VOUT at every code (model)](model_codes.png)

| Code | VOUT at 27 C | Lowest | Highest | Box TC |
|---|---|---|---|---|
| 0 | 1.0723 V | 1.0682 V | 1.0723 V | 26.6 ppm/C |
| 1 | 1.0906 V | 1.0861 V | 1.0907 V | 28.9 ppm/C |
| 2 | 1.1089 V | 1.1040 V | 1.1090 V | 31.0 ppm/C |
| 3 | 1.1273 V | 1.1220 V | 1.1274 V | 32.8 ppm/C |
| 4 | 1.1427 V | 1.1372 V | 1.1429 V | 34.1 ppm/C |
| 5 | 1.1563 V | 1.1506 V | 1.1565 V | 35.1 ppm/C |
| 6 | 1.1699 V | 1.1640 V | 1.1701 V | 35.9 ppm/C |
| 7 | 1.1835 V | 1.1775 V | 1.1838 V | 36.5 ppm/C |
| 8 | 1.1971 V | 1.1910 V | 1.1974 V | 37.0 ppm/C |
| 9 | 1.2162 V | 1.2099 V | 1.2165 V | 37.3 ppm/C |
| 10 | 1.2353 V | 1.2289 V | 1.2356 V | 37.3 ppm/C |
| 11 | 1.2544 V | 1.2480 V | 1.2547 V | 37.1 ppm/C |
| 12 | 1.2695 V | 1.2631 V | 1.2699 V | 36.6 ppm/C |
| 13 | 1.2887 V | 1.2823 V | 1.2890 V | 35.8 ppm/C |
| 14 | 1.3078 V | 1.3015 V | 1.3081 V | 34.8 ppm/C |
| 15 | 1.3270 V | 1.3207 V | 1.3272 V | 33.6 ppm/C |

## Failures

None of these records misses its check (PSRR at 100 kHz of at least 20 dB at 5 mA, a box TC of at most 150 ppm/C at every code).
