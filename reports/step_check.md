# Time step check

Written by `python -m ubmanch.char.stepcheck` (ubmanch/char/stepcheck.py): the benches run at table points {0,6} x {0,6} at typ with the step benches.step() gives and with a 4x finer one; the largest difference per quantity (delays and transitions relative to the fine value, energies relative to the larger |energy| of the arc's two edges). Limits: delay 0.5 %, transition 0.5 %, energy 2 %, cap 0.5 %.

| cell | quantity | largest difference | where (pin, i, j) | within the limit |
|---|---|---|---|---|
| ubm_aoi21_x1 | cell_fall | 0.074 % | B1, 0, 6 | yes |
| ubm_aoi21_x1 | cell_rise | 0.039 % | B1, 0, 6 | yes |
| ubm_aoi21_x1 | fall_power | 0.370 % | A1, 0, 6 | yes |
| ubm_aoi21_x1 | fall_transition | 0.092 % | B1, 6, 0 | yes |
| ubm_aoi21_x1 | pin_cap_1 | 0.021 % | A2, 0, 0 | yes |
| ubm_aoi21_x1 | pin_cap_2 | 0.023 % | B1, 0, 0 | yes |
| ubm_aoi21_x1 | rise_power | 0.629 % | A1, 0, 6 | yes |
| ubm_aoi21_x1 | rise_transition | 0.086 % | A1, 6, 0 | yes |
| ubm_dn_nand4_x1 | cell_fall | 0.063 % | CLK, 6, 0 | yes |
| ubm_dn_nand4_x1 | cell_rise | 0.109 % | CLK, 6, 0 | yes |
| ubm_dn_nand4_x1 | data delay | 0.093 % | A when B&C&D, 6, 0 | yes |
| ubm_dn_nand4_x1 | data transition | 0.050 % | A when B&C&D, 6, 0 | yes |
| ubm_dn_nand4_x1 | fall_power | 0.206 % | CLK, 0, 6 | yes |
| ubm_dn_nand4_x1 | fall_transition | 0.174 % | CLK, 6, 0 | yes |
| ubm_dn_nand4_x1 | pin_cap_1 | 0.001 % | CLK, 0, 0 | yes |
| ubm_dn_nand4_x1 | pin_cap_2 | 0.020 % | CLK, 0, 0 | yes |
| ubm_dn_nand4_x1 | rise_power | 0.514 % | CLK, 0, 6 | yes |
| ubm_dn_nand4_x1 | rise_transition | 0.100 % | CLK, 6, 0 | yes |
| ubm_bn_aoi21_x1 | cell_fall | 1.111 % | CLK, 0, 6 | NO |
| ubm_bn_aoi21_x1 | cell_rise | 1.525 % | CLK, 0, 6 | NO |
| ubm_bn_aoi21_x1 | data delay | 1.106 % | A1 when A2&!B1, 0, 6 | NO |
| ubm_bn_aoi21_x1 | data transition | 5.004 % | A1 when A2&!B1, 0, 6 | NO |
| ubm_bn_aoi21_x1 | fall_power | 0.665 % | CLK, 0, 6 | yes |
| ubm_bn_aoi21_x1 | fall_transition | 12.038 % | CLK, 6, 6 | NO |
| ubm_bn_aoi21_x1 | pin_cap_1 | 0.014 % | CLK, 0, 0 | yes |
| ubm_bn_aoi21_x1 | pin_cap_2 | 0.075 % | CLK, 0, 0 | yes |
| ubm_bn_aoi21_x1 | rise_power | 1.082 % | CLK, 0, 6 | yes |
| ubm_bn_aoi21_x1 | rise_transition | 0.578 % | CLK, 0, 6 | NO |

Largest difference over its limit, per cell: ubm_aoi21_x1 0.31x, ubm_dn_nand4_x1 0.35x, ubm_bn_aoi21_x1 24.08x.
