# Pin access in block carry16

Written by `make block` (ubmanch/block.py) from the routed `build/block/carry16.odb`.
For every master of ours and every signal pin: the access points OpenROAD's router
found, and how many of them are on-grid (x on a Metal2 track, y on a Metal1 track of
tracks.info), each the minimum over all instances of that master in the block.
The check fails when any pin has fewer than 2 on-grid points.

| master | pin | instances | min access points | min on-grid |
|---|---|---:|---:|---:|
| ubm_aoi21_x1 | A1 | 4 | 4 | 2 |
| ubm_aoi21_x1 | A2 | 4 | 4 | 2 |
| ubm_aoi21_x1 | B1 | 4 | 3 | 2 |
| ubm_aoi21_x1 | Y | 4 | 3 | 2 |
| ubm_aoi21_x2 | A1 | 4 | 4 | 2 |
| ubm_aoi21_x2 | A2 | 4 | 4 | 2 |
| ubm_aoi21_x2 | B1 | 4 | 3 | 2 |
| ubm_aoi21_x2 | Y | 4 | 3 | 2 |
| ubm_bn_aoi21_x1 | A1 | 8 | 3 | 2 |
| ubm_bn_aoi21_x1 | A2 | 8 | 3 | 2 |
| ubm_bn_aoi21_x1 | B1 | 8 | 3 | 2 |
| ubm_bn_aoi21_x1 | CLK | 8 | 3 | 2 |
| ubm_bn_aoi21_x1 | Y | 8 | 3 | 2 |
| ubm_bn_nand8_x1 | A | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | B | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | C | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | CLK | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | D | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | E | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | F | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | G | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | H | 1 | 3 | 2 |
| ubm_bn_nand8_x1 | Y | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | A | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | B | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | C | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | CLKB | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | D | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | E | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | F | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | G | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | H | 1 | 3 | 2 |
| ubm_bp_nor8_x1 | Y | 1 | 3 | 2 |
| ubm_bp_oai21_x1 | A1 | 8 | 3 | 2 |
| ubm_bp_oai21_x1 | A2 | 8 | 3 | 2 |
| ubm_bp_oai21_x1 | B1 | 8 | 3 | 2 |
| ubm_bp_oai21_x1 | CLKB | 8 | 3 | 2 |
| ubm_bp_oai21_x1 | Y | 8 | 3 | 2 |
| ubm_carry4_dyn | CI | 2 | 3 | 2 |
| ubm_carry4_dyn | CLK | 2 | 4 | 2 |
| ubm_carry4_dyn | CLKB | 2 | 3 | 2 |
| ubm_carry4_dyn | CO | 2 | 3 | 2 |
| ubm_carry4_dyn | G0 | 2 | 3 | 2 |
| ubm_carry4_dyn | G1 | 2 | 3 | 2 |
| ubm_carry4_dyn | G2 | 2 | 3 | 2 |
| ubm_carry4_dyn | G3 | 2 | 3 | 2 |
| ubm_carry4_dyn | P0 | 2 | 3 | 2 |
| ubm_carry4_dyn | P1 | 2 | 3 | 2 |
| ubm_carry4_dyn | P2 | 2 | 3 | 2 |
| ubm_carry4_dyn | P3 | 2 | 3 | 2 |
| ubm_carry4_st | CI | 4 | 4 | 2 |
| ubm_carry4_st | CO | 4 | 3 | 2 |
| ubm_carry4_st | G0 | 4 | 3 | 2 |
| ubm_carry4_st | G1 | 4 | 3 | 2 |
| ubm_carry4_st | G2 | 4 | 3 | 2 |
| ubm_carry4_st | G3 | 4 | 3 | 2 |
| ubm_carry4_st | P0 | 4 | 4 | 2 |
| ubm_carry4_st | P1 | 4 | 4 | 2 |
| ubm_carry4_st | P2 | 4 | 4 | 2 |
| ubm_carry4_st | P3 | 4 | 4 | 2 |
| ubm_dn_aoi21_x1 | A1 | 4 | 3 | 2 |
| ubm_dn_aoi21_x1 | A2 | 4 | 3 | 2 |
| ubm_dn_aoi21_x1 | B1 | 4 | 3 | 2 |
| ubm_dn_aoi21_x1 | CLK | 4 | 3 | 2 |
| ubm_dn_aoi21_x1 | Y | 4 | 3 | 2 |
| ubm_dn_nand4_x1 | A | 1 | 3 | 2 |
| ubm_dn_nand4_x1 | B | 1 | 3 | 2 |
| ubm_dn_nand4_x1 | C | 1 | 3 | 2 |
| ubm_dn_nand4_x1 | CLK | 1 | 3 | 2 |
| ubm_dn_nand4_x1 | D | 1 | 3 | 2 |
| ubm_dn_nand4_x1 | Y | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | A | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | B | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | C | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | CLK | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | D | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | E | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | F | 1 | 3 | 2 |
| ubm_dn_nand6_x1 | Y | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | A | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | B | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | C | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | CLK | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | D | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | E | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | F | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | G | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | H | 1 | 3 | 2 |
| ubm_dn_nand8_x1 | Y | 1 | 3 | 2 |
| ubm_dp_nor4_x1 | A | 1 | 3 | 2 |
| ubm_dp_nor4_x1 | B | 1 | 3 | 2 |
| ubm_dp_nor4_x1 | C | 1 | 3 | 2 |
| ubm_dp_nor4_x1 | CLKB | 1 | 3 | 2 |
| ubm_dp_nor4_x1 | D | 1 | 3 | 2 |
| ubm_dp_nor4_x1 | Y | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | A | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | B | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | C | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | CLKB | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | D | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | E | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | F | 1 | 3 | 2 |
| ubm_dp_nor6_x1 | Y | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | A | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | B | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | C | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | CLKB | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | D | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | E | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | F | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | G | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | H | 1 | 3 | 2 |
| ubm_dp_nor8_x1 | Y | 1 | 3 | 2 |
| ubm_dp_oai21_x1 | A1 | 4 | 3 | 2 |
| ubm_dp_oai21_x1 | A2 | 4 | 3 | 2 |
| ubm_dp_oai21_x1 | B1 | 4 | 3 | 2 |
| ubm_dp_oai21_x1 | CLKB | 4 | 3 | 2 |
| ubm_dp_oai21_x1 | Y | 4 | 3 | 2 |
| ubm_oai21_x1 | A1 | 4 | 4 | 2 |
| ubm_oai21_x1 | A2 | 4 | 4 | 2 |
| ubm_oai21_x1 | B1 | 4 | 3 | 2 |
| ubm_oai21_x1 | Y | 4 | 3 | 2 |
| ubm_oai21_x2 | A1 | 4 | 3 | 2 |
| ubm_oai21_x2 | A2 | 4 | 3 | 2 |
| ubm_oai21_x2 | B1 | 4 | 4 | 2 |
| ubm_oai21_x2 | Y | 4 | 3 | 2 |
| ubm_pckbuf_x1 | CK | 3 | 3 | 2 |
| ubm_pckbuf_x1 | CLK | 3 | 3 | 2 |
| ubm_pckbuf_x1 | CLKB | 3 | 3 | 2 |

Orientations of our instances: {'MX': 18, 'MY': 13, 'R0': 19, 'R180': 7}.

Verdict: every pin has at least 2 on-grid access points.
