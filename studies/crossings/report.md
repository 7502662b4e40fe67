# Corner crossings of the primitive benches

Written by studies/crossings/run.sh from the sign-off's values of each crossing, at commit d0974a6 on 2026-12-25. Each line gives the worst magnitude of a row over every cell and temperature of the crossing.

| Crossing | Row | Worst | Limit | Margin | Where | Status |
|---|---|---|---|---|---|---|
| ss_cold | cap_ratio | 0.138 % | 1 % | 0.862 % | ss temp=0.0 | met |
| ss_cold | mirror_ratio | 0.3469 % | 1 % | 0.6531 % | ss temp=0.0 | met |
| ss_cold | mirror_ratio_hot | 0.3469 % | 1 % | 0.6531 % | ss temp=0.0 | met |
| ss_cold | npn_offset | 0 uV | 200 uV | 200 uV | ss temp=0.0 | met |
| ss_cold | pair_offset | 18.96 uV | 200 uV | 181 uV | ss temp=0.0 | met |
| ss_cold | pair_random_offset | 1.617 mV | 2 mV | 0.3832 mV | ss temp=0.0, sigma of 20 samples | met |
| ff_hot | cap_ratio | 0.05094 % | 1 % | 0.9491 % | ff temp=85.0 | met |
| ff_hot | mirror_ratio | 0.4321 % | 1 % | 0.5679 % | ff temp=85.0 | met |
| ff_hot | mirror_ratio_hot | 0.4321 % | 1 % | 0.5679 % | ff temp=85.0 | met |
| ff_hot | npn_offset | 0 uV | 200 uV | 200 uV | ff temp=85.0 | met |
| ff_hot | pair_offset | 19.38 uV | 200 uV | 180.6 uV | ff temp=85.0 | met |
| ff_hot | pair_random_offset | 1.677 mV | 2 mV | 0.323 mV | ff temp=85.0, sigma of 20 samples | met |
| ff_wcs | cap_ratio | 0.04966 % | 1 % | 0.9503 % | ff_wcs temp=0.0 | met |
| ff_wcs | mirror_ratio | 0.4663 % | 1 % | 0.5337 % | ff_wcs temp=85.0 | met |
| ff_wcs | mirror_ratio_hot | 0.4663 % | 1 % | 0.5337 % | ff_wcs temp=85.0 | met |
| ff_wcs | npn_offset | 0 uV | 200 uV | 200 uV | ff_wcs temp=0.0 | met |
| ff_wcs | pair_offset | 19.38 uV | 200 uV | 180.6 uV | ff_wcs temp=85.0 | met |
| ff_wcs | pair_random_offset | 1.677 mV | 2 mV | 0.323 mV | ff_wcs temp=85.0, sigma of 20 samples | met |
| ss_bcs | cap_ratio | 0.1701 % | 1 % | 0.8299 % | ss_bcs temp=0.0 | met |
| ss_bcs | mirror_ratio | 0.6279 % | 1 % | 0.3721 % | ss_bcs temp=85.0 | met |
| ss_bcs | mirror_ratio_hot | 0.6279 % | 1 % | 0.3721 % | ss_bcs temp=85.0 | met |
| ss_bcs | npn_offset | 0 uV | 200 uV | 200 uV | ss_bcs temp=0.0 | met |
| ss_bcs | pair_offset | 19.18 uV | 200 uV | 180.8 uV | ss_bcs temp=85.0 | met |
| ss_bcs | pair_random_offset | 1.674 mV | 2 mV | 0.3258 mV | ss_bcs temp=85.0, sigma of 20 samples | met |
crossings: 0 rows missed
