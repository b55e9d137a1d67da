| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| tap 0 gain | at least 0.2016, at most 0.2184 | 0.2146 |  | tt | 0.2132 | 0.2146 | met |
| tap 1 gain | at least 0.2688, at most 0.2912 | 0.286 |  | ss | 0.2831 | 0.286 | met |
| tap 2 gain | at least 0.2688, at most 0.2912 | 0.2841 |  | ss | 0.2796 | 0.2841 | met |
| tap 3 gain | at least 0.2016, at most 0.2184 | 0.2119 |  | tt | 0.2102 | 0.2119 | met |
| 3-sigma error of tap 0 gain | at most 6 | 2.63 | % | tt, 3sigma of 20 samples | -1.07 | 2.63 | met |
| output noise | at most 80 | 67.19 | ps | ss | 47.25 | 67.19 | met on the schematic |
| output noise | at most 40 | 67.19 | ps | ss | 47.25 | 67.19 | missed on the schematic (stretch) |
| model notch | at least 30 |  | dB |  |  |  | not measured |
| model SNDR | at least 40 |  | dB |  |  |  | not measured (stretch) |
| pattern \| rss with noise | at most 80 | 93.54 | ps | tt sample 2 | 60.2 | 93.54 | missed |
