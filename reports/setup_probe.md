# Setup: the probe's state against every state at the table's corners

Written by `python -m ubmanch.char.setupcheck` (ubmanch/char/setupcheck.py). The engine probes every sensitising state of a data pin at constraint point (1, 1) and computes the full table for the worst one and those within 10 ps of it (per point the worst of them); here every state is computed at the four corners (data slew index, clock slew index) of the table. Criterion: Y droops by 0.5 x the noise margin; resolution 2 ps. 'same' = the probe's pick is the worst at that corner (or within the resolution of it).

| cell | corner | pin | point | probe's pick (worst of) | worst there | setup of pick (ns) | worst (ns) | same |
|---|---|---|---|---|---|---|---|---|
| ubm_dn_aoi21_x1 | typ | B1 | (0, 0) | !A1&!A2 / A1&!A2 | A1&!A2 | -0.0318 | -0.0318 | yes |
| ubm_dn_aoi21_x1 | typ | B1 | (0, 3) | !A1&!A2 / A1&!A2 | !A1&!A2 | 0.1070 | 0.1070 | yes |
| ubm_dn_aoi21_x1 | typ | B1 | (3, 0) | !A1&!A2 / A1&!A2 | !A1&!A2 | 0.3627 | 0.3627 | yes |
| ubm_dn_aoi21_x1 | typ | B1 | (3, 3) | !A1&!A2 / A1&!A2 | !A1&!A2 | 0.1535 | 0.1535 | yes |
| ubm_dn_aoi21_x1 | slow | B1 | (0, 0) | !A1&!A2 / A1&!A2 | !A1&!A2 | -0.0440 | -0.0440 | yes |
| ubm_dn_aoi21_x1 | slow | B1 | (0, 3) | !A1&!A2 / A1&!A2 | !A1&!A2 | -0.0794 | -0.0794 | yes |
| ubm_dn_aoi21_x1 | slow | B1 | (3, 0) | !A1&!A2 / A1&!A2 | !A1&!A2 | 0.2094 | 0.2094 | yes |
| ubm_dn_aoi21_x1 | slow | B1 | (3, 3) | !A1&!A2 / A1&!A2 | !A1&!A2 | -0.0771 | -0.0771 | yes |
| ubm_dp_oai21_x1 | typ | B1 | (0, 0) | A1&!A2 / A1&A2 | A1&A2 | -0.0373 | -0.0373 | yes |
| ubm_dp_oai21_x1 | typ | B1 | (0, 3) | A1&!A2 / A1&A2 | A1&A2 | 0.0870 | 0.0870 | yes |
| ubm_dp_oai21_x1 | typ | B1 | (3, 0) | A1&!A2 / A1&A2 | A1&A2 | 0.3134 | 0.3134 | yes |
| ubm_dp_oai21_x1 | typ | B1 | (3, 3) | A1&!A2 / A1&A2 | A1&A2 | 0.2084 | 0.2084 | yes |
| ubm_dp_oai21_x1 | slow | B1 | (0, 0) | A1&!A2 / A1&A2 | A1&A2 | -0.0527 | -0.0527 | yes |
| ubm_dp_oai21_x1 | slow | B1 | (0, 3) | A1&!A2 / A1&A2 | A1&A2 | -0.0657 | -0.0657 | yes |
| ubm_dp_oai21_x1 | slow | B1 | (3, 0) | A1&!A2 / A1&A2 | A1&A2 | 0.1317 | 0.1317 | yes |
| ubm_dp_oai21_x1 | slow | B1 | (3, 3) | A1&!A2 / A1&A2 | A1&A2 | -0.0373 | -0.0373 | yes |
| ubm_bn_aoi21_x1 | typ | B1 | (0, 0) | !A1&!A2 | !A1&!A2 | -0.0628 | -0.0628 | yes |
| ubm_bn_aoi21_x1 | typ | B1 | (0, 3) | !A1&!A2 | !A1&!A2 | -0.2596 | -0.2596 | yes |
| ubm_bn_aoi21_x1 | typ | B1 | (3, 0) | !A1&!A2 | !A1&!A2 | -0.0806 | -0.0806 | yes |
| ubm_bn_aoi21_x1 | typ | B1 | (3, 3) | !A1&!A2 | !A1&!A2 | -0.2905 | -0.2905 | yes |
| ubm_bn_aoi21_x1 | slow | B1 | (0, 0) | !A1&!A2 | !A1&!A2 | -0.1017 | -0.1017 | yes |
| ubm_bn_aoi21_x1 | slow | B1 | (0, 3) | !A1&!A2 | !A1&!A2 | -0.4878 | -0.4878 | yes |
| ubm_bn_aoi21_x1 | slow | B1 | (3, 0) | !A1&!A2 | !A1&!A2 | -0.2917 | -0.2917 | yes |
| ubm_bn_aoi21_x1 | slow | B1 | (3, 3) | !A1&!A2 | !A1&!A2 | -0.6920 | -0.6920 | yes |
| ubm_bp_oai21_x1 | typ | B1 | (0, 0) | A1&A2 | A1&A2 | -0.1241 | -0.1241 | yes |
| ubm_bp_oai21_x1 | typ | B1 | (0, 3) | A1&A2 | A1&A2 | -0.3959 | -0.3959 | yes |
| ubm_bp_oai21_x1 | typ | B1 | (3, 0) | A1&A2 | A1&A2 | -0.3447 | -0.3447 | yes |
| ubm_bp_oai21_x1 | typ | B1 | (3, 3) | A1&A2 | A1&A2 | -0.5014 | -0.5014 | yes |
| ubm_bp_oai21_x1 | slow | B1 | (0, 0) | A1&A2 | A1&A2 | -0.2030 | -0.2030 | yes |
| ubm_bp_oai21_x1 | slow | B1 | (0, 3) | A1&A2 | A1&A2 | -0.6782 | -0.6782 | yes |
| ubm_bp_oai21_x1 | slow | B1 | (3, 0) | A1&A2 | A1&A2 | -0.6639 | -0.6639 | yes |
| ubm_bp_oai21_x1 | slow | B1 | (3, 3) | A1&A2 | A1&A2 | -0.9882 | -0.9882 | yes |
| ubm_carry4_dyn | typ | G0 | (0, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.0317 | -0.0317 | yes |
| ubm_carry4_dyn | typ | G0 | (0, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | 0.0458 | 0.0458 | yes |
| ubm_carry4_dyn | typ | G0 | (3, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | 0.3553 | 0.3553 | yes |
| ubm_carry4_dyn | typ | G0 | (3, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | 0.1354 | 0.1354 | yes |
| ubm_carry4_dyn | typ | G1 | (0, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.0358 | -0.0358 | yes |
| ubm_carry4_dyn | typ | G1 | (0, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | 0.0950 | 0.0950 | yes |
| ubm_carry4_dyn | typ | G1 | (3, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | 0.3697 | 0.3697 | yes |
| ubm_carry4_dyn | typ | G1 | (3, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | 0.2426 | 0.2426 | yes |
| ubm_carry4_dyn | typ | G2 | (0, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.0327 | -0.0327 | yes |
| ubm_carry4_dyn | typ | G2 | (0, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | 0.0394 | 0.0394 | yes |
| ubm_carry4_dyn | typ | G2 | (3, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | 0.3539 | 0.3539 | yes |
| ubm_carry4_dyn | typ | G2 | (3, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | 0.1302 | 0.1302 | yes |
| ubm_carry4_dyn | typ | G3 | (0, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.0374 | -0.0374 | yes |
| ubm_carry4_dyn | typ | G3 | (0, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | 0.0881 | 0.0881 | yes |
| ubm_carry4_dyn | typ | G3 | (3, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | 0.3159 | 0.3159 | yes |
| ubm_carry4_dyn | typ | G3 | (3, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | 0.2079 | 0.2079 | yes |
| ubm_carry4_dyn | slow | G0 | (0, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.0471 | -0.0471 | yes |
| ubm_carry4_dyn | slow | G0 | (0, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.1365 | -0.1365 | yes |
| ubm_carry4_dyn | slow | G0 | (3, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | 0.1994 | 0.1994 | yes |
| ubm_carry4_dyn | slow | G0 | (3, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI / P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.1047 | -0.1047 | yes |
| ubm_carry4_dyn | slow | G1 | (0, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.0491 | -0.0491 | yes |
| ubm_carry4_dyn | slow | G1 | (0, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.0486 | -0.0486 | yes |
| ubm_carry4_dyn | slow | G1 | (3, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | 0.1992 | 0.1992 | yes |
| ubm_carry4_dyn | slow | G1 | (3, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | 0.0245 | 0.0245 | yes |
| ubm_carry4_dyn | slow | G2 | (0, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.0477 | -0.0477 | yes |
| ubm_carry4_dyn | slow | G2 | (0, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.1472 | -0.1472 | yes |
| ubm_carry4_dyn | slow | G2 | (3, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | 0.1954 | 0.1954 | yes |
| ubm_carry4_dyn | slow | G2 | (3, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&G1&P1&P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.1153 | -0.1153 | yes |
| ubm_carry4_dyn | slow | G3 | (0, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.0525 | -0.0525 | yes |
| ubm_carry4_dyn | slow | G3 | (0, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.0642 | -0.0642 | yes |
| ubm_carry4_dyn | slow | G3 | (3, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | 0.1347 | 0.1347 | yes |
| ubm_carry4_dyn | slow | G3 | (3, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.0359 | -0.0359 | yes |
| ubm_carry4_bi | typ | G0 | (0, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.0776 | -0.0776 | yes |
| ubm_carry4_bi | typ | G0 | (0, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.3312 | -0.3312 | yes |
| ubm_carry4_bi | typ | G0 | (3, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.1834 | -0.1834 | yes |
| ubm_carry4_bi | typ | G0 | (3, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.4160 | -0.4160 | yes |
| ubm_carry4_bi | typ | G1 | (0, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.1400 | -0.1400 | yes |
| ubm_carry4_bi | typ | G1 | (0, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.4340 | -0.4340 | yes |
| ubm_carry4_bi | typ | G1 | (3, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.4063 | -0.4063 | yes |
| ubm_carry4_bi | typ | G1 | (3, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.5695 | -0.5695 | yes |
| ubm_carry4_bi | typ | G2 | (0, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&!G1&P1&!P2&G3&P3&!CI | -0.0848 | -0.0848 | yes |
| ubm_carry4_bi | typ | G2 | (0, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.3680 | -0.3680 | yes |
| ubm_carry4_bi | typ | G2 | (3, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.2260 | -0.2260 | yes |
| ubm_carry4_bi | typ | G2 | (3, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.4825 | -0.4825 | yes |
| ubm_carry4_bi | typ | G3 | (0, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.1268 | -0.1268 | yes |
| ubm_carry4_bi | typ | G3 | (0, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.4051 | -0.4051 | yes |
| ubm_carry4_bi | typ | G3 | (3, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.3512 | -0.3512 | yes |
| ubm_carry4_bi | typ | G3 | (3, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.5135 | -0.5135 | yes |
| ubm_carry4_bi | slow | G0 | (0, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.1272 | -0.1272 | yes |
| ubm_carry4_bi | slow | G0 | (0, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.5838 | -0.5838 | yes |
| ubm_carry4_bi | slow | G0 | (3, 0) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.4166 | -0.4166 | yes |
| ubm_carry4_bi | slow | G0 | (3, 3) | !P0&G1&P1&!G2&!P2&G3&P3&!CI | !P0&G1&P1&!G2&!P2&G3&P3&!CI | -0.8475 | -0.8475 | yes |
| ubm_carry4_bi | slow | G1 | (0, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.2254 | -0.2254 | yes |
| ubm_carry4_bi | slow | G1 | (0, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.7178 | -0.7178 | yes |
| ubm_carry4_bi | slow | G1 | (3, 0) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -0.7305 | -0.7305 | yes |
| ubm_carry4_bi | slow | G1 | (3, 3) | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | !G0&!P0&P1&!G2&!P2&G3&P3&!CI | -1.0634 | -1.0634 | yes |
| ubm_carry4_bi | slow | G2 | (0, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&!G1&P1&!P2&G3&P3&!CI | -0.1426 | -0.1426 | yes |
| ubm_carry4_bi | slow | G2 | (0, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.6335 | -0.6335 | yes |
| ubm_carry4_bi | slow | G2 | (3, 0) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.4664 | -0.4664 | yes |
| ubm_carry4_bi | slow | G2 | (3, 3) | !G0&!P0&G1&P1&!P2&G3&P3&!CI / !G0&!P0&!G1&P1&!P2&G3&P3&!CI | !G0&!P0&G1&P1&!P2&G3&P3&!CI | -0.9274 | -0.9274 | yes |
| ubm_carry4_bi | slow | G3 | (0, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.2071 | -0.2071 | yes |
| ubm_carry4_bi | slow | G3 | (0, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.6885 | -0.6885 | yes |
| ubm_carry4_bi | slow | G3 | (3, 0) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -0.6715 | -0.6715 | yes |
| ubm_carry4_bi | slow | G3 | (3, 3) | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | !G0&!P0&G1&P1&!G2&!P2&P3&!CI | -1.0018 | -1.0018 | yes |

96 of 96 corner points agree.
