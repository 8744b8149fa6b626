| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to output within 2% of final, 1 mA load | at most 2 | 1.9 | us | ss_cold | 0.8 | 1.9 | met on the schematic |
| Wake-up overshoot above the final output, 1 mA load | at most 5 | 6 | % | ff_hot | 1 | 6 | missed on the schematic |
| Rising power-good threshold, share of 1.2 V | at least 92, at most 94 | 93.5 | % | ss_cold | 92.9 | 93.5 | met on the schematic |
| Model minus transistor load-step undershoot, magnitude | at most 25 |  | mV |  |  |  | not measured |
| Bounding box of the drawn core | no limit | 58161 | um2 | the bounding box of patro_core | 58161 | 58161 | measured (stretch) |
| Rising power-good threshold with mismatch, mean and 3 sigma, share of 1.2 V | at least 92, at most 94 | 93.4 | % | tt, 3sigma of 30 samples | 92.8 | 93.4 | met on the schematic |
