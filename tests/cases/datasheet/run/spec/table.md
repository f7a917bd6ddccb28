| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 1.6 Vpp differential input near 1 MHz | at least 75 | 106.21 | dB | ss_hot | 106.21 | 116.43 | met |
| SFDR stretch | at least 85 | 106.21 | dB | ss_hot | 106.21 | 116.43 | met (stretch) |
| Input-dependent pedestal, deviation from the best-fit line over the input range | at most 200 | 0.68969 | uV | ff_cold | 0.45077 | 0.68969 | met |
| Settling error for a 1.6 V differential step within the track window | at most 50 | 1.0959 | uV | ff_hot | 0.028129 | 1.0959 | met |
| Hold droop over the hold window | at most 50 | 0.23441 | uV | tt_hot | 0.040889 | 0.23441 | met |
| Offset from mismatch, \|mean\| + 3 sigma | at least -1, at most 1 | -0.035811 | mV | tt_cold, 3sigma of 40 samples | -0.035811 | 0.030498 | met |
| Layout area (0.015 mm2), stretch | at most 15000 | 26124 | um2 | the bounding box of sampler | 26124 | 26124 | missed (stretch) |
| Longest time a device spends outside the kit's operating range in one period | at most 0 | 2.4615 | ns | ss_cold | 0 | 2.4615 | missed |
