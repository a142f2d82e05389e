| row | limit | tt | ss_cold | ff_hot | from | status |
|---|---|---|---|---|---|---|
| Hold error, 0.5 V step (mV) | at most 0.5 mV | 0.00600 | 0.210 | 0.0104 | schematic | pending (1) |
| Offset after calibration (mV) | within ±4 mV | 0.160 to 1.11 | -0.0400 to 1.02 | 0.370 to 1.37 | schematic | met |
| Offset at mid-code, before trim (mV) | printed | -2.70 to 2.70 | none | none | schematic | printed |
| Supply power at 5 MS/s (mW) | at most 2.5 mW | 0.540 | n/a | n/a | extracted | met |
| Differential phase margin (deg) | at least 60 deg | 68.4 | 67.1 | none | schematic | could not run |
| Model hold error against the transistors' (mV) | at most 0.2 mV | none | none | none | model | pending (2) |
| Next-sample error after 0.5 pC on a loop net (mV, own) | at most 1 mV | 0.0520 | 0.820 | 0.0400 | schematic | met |
