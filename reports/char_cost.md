# Characterisation cost

Written by `python -m ubmanch.charcost` (`make views`) from the engine's own accounting (ubmanch/char/run.py: the CPU seconds of each job's worker and of the ngspice sessions it ran, and the points it ran: transient, DC and operating points, re-runs included) in the run that made the committed views, and from the pinned measurements recorded in ubmanch/charcost.py.

Whole library, typ + slow: **14782 CPU-s = 4.11 CPU-hours** (40479 points).

## Pinned to two cores, typ, before and after

Before: old engine at b94d82b, 17 Dec 2026 03:00-03:15 UTC, transient points only. After: this engine at c887c06, 17 Dec 2026 05:43-05:49 UTC beside the views' run, points of the cell (transient, DC and operating points, re-runs included; the noise-margin sweeps not counted).

| cell | CPU-s before | points before | CPU-s after | points after | before / after |
|---|---|---|---|---|---|
| ubm_aoi21_x1 | 15.1 | 162 | 13.9 | 164 | 1.1x |
| ubm_pckbuf_x1 | 14.8 | 49 | 15.0 | 51 | 1.0x |
| ubm_dn_aoi21_x1 | 272.0 | 1316 | 73.7 | 742 | 3.7x |
| ubm_dp_oai21_x1 | 245.4 | 1316 | 71.1 | 713 | 3.5x |
| ubm_dn_nand4_x1 | 274.0 | 1084 | 66.7 | 692 | 4.1x |
| ubm_bn_aoi21_x1 | 725.6 | 1316 | 200.0 | 830 | 3.6x |

## Against the old engine's measured groups (typ + slow)

| group | CPU-s before | CPU-s now | before / now | before measured |
|---|---|---|---|---|
| CMOS dynamic cells (8), typ + slow | 10064 | 2506 | 4.0x | README of 17 Dec 2026, each part measured on its own |
| ubm_carry4_dyn, typ + slow | 6414 | 1179 | 5.4x | same |
| ubm_bn_aoi21_x1, ubm_bp_oai21_x1, typ + slow | 3900 | 910 | 4.3x | same |
| ubm_bn_nand8_x1, ubm_bp_nor8_x1, typ + slow | 14576 | 3681 | 4.0x | same |
| ubm_carry4_bi, typ + slow | 33247 | 5992 | 5.5x | same |

## Every cell and corner (the views' run)

| cell | corner | CPU-s | points | jobs |
|---|---|---|---|---|
| noise margins | all | 7.4 | 184 | 16 |
| ubm_aoi21_x1 | slow | 13.1 | 164 | 25 |
| ubm_aoi21_x1 | typ | 13.0 | 164 | 25 |
| ubm_aoi21_x2 | slow | 20.7 | 164 | 25 |
| ubm_aoi21_x2 | typ | 20.2 | 164 | 25 |
| ubm_bn_aoi21_x1 | slow | 266.6 | 855 | 53 |
| ubm_bn_aoi21_x1 | typ | 198.4 | 830 | 53 |
| ubm_bn_nand8_x1 | slow | 970.4 | 2324 | 81 |
| ubm_bn_nand8_x1 | typ | 827.0 | 2267 | 81 |
| ubm_bp_nor8_x1 | slow | 1076.1 | 2089 | 81 |
| ubm_bp_nor8_x1 | typ | 808.0 | 1969 | 81 |
| ubm_bp_oai21_x1 | slow | 238.0 | 651 | 53 |
| ubm_bp_oai21_x1 | typ | 206.8 | 644 | 53 |
| ubm_carry4_bi | slow | 3378.7 | 1971 | 111 |
| ubm_carry4_bi | typ | 2613.7 | 1986 | 111 |
| ubm_carry4_dyn | slow | 603.3 | 1861 | 119 |
| ubm_carry4_dyn | typ | 575.9 | 1867 | 119 |
| ubm_carry4_st | slow | 174.2 | 953 | 64 |
| ubm_carry4_st | typ | 171.2 | 953 | 64 |
| ubm_dn_aoi21_x1 | slow | 67.4 | 722 | 54 |
| ubm_dn_aoi21_x1 | typ | 67.6 | 742 | 54 |
| ubm_dn_nand4_x1 | slow | 70.5 | 696 | 45 |
| ubm_dn_nand4_x1 | typ | 63.7 | 692 | 45 |
| ubm_dn_nand6_x1 | slow | 155.3 | 1110 | 63 |
| ubm_dn_nand6_x1 | typ | 137.3 | 1124 | 63 |
| ubm_dn_nand8_x1 | slow | 305.1 | 1828 | 81 |
| ubm_dn_nand8_x1 | typ | 255.9 | 1832 | 81 |
| ubm_dp_nor4_x1 | slow | 81.4 | 711 | 45 |
| ubm_dp_nor4_x1 | typ | 72.3 | 703 | 45 |
| ubm_dp_nor6_x1 | slow | 197.3 | 1153 | 63 |
| ubm_dp_nor6_x1 | typ | 167.8 | 1170 | 63 |
| ubm_dp_nor8_x1 | slow | 402.5 | 1888 | 81 |
| ubm_dp_nor8_x1 | typ | 326.7 | 1854 | 81 |
| ubm_dp_oai21_x1 | slow | 69.3 | 723 | 54 |
| ubm_dp_oai21_x1 | typ | 65.6 | 713 | 54 |
| ubm_oai21_x1 | slow | 12.9 | 164 | 25 |
| ubm_oai21_x1 | typ | 12.6 | 164 | 25 |
| ubm_oai21_x2 | slow | 20.7 | 164 | 25 |
| ubm_oai21_x2 | typ | 20.4 | 164 | 25 |
| ubm_pckbuf_x1 | slow | 13.9 | 51 | 8 |
| ubm_pckbuf_x1 | typ | 13.6 | 51 | 8 |
