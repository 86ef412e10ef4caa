# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0, parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

**Not timed: these masters of ours have no Liberty cell yet.** They are in the block but not in views/ubmanch_typ.lib / views/ubmanch_slow.lib, so OpenSTA sees them as black boxes (LEF only, no arcs): `ubm_carry4_dyn`. Arcs from the input flops stop at them, so the output flops behind them get no timed path. Those parts are checked functionally only: precharge while clk is high, evaluate while clk is low, capture by the output flops on the rising edge (ubmanch/block.py testbench).

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -0.087 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd8 (rising edge-triggered flip-flop clocked by clk) | -0.087 | 3.965 | 8 |
| slow | -1.332 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd8 (rising edge-triggered flip-flop clocked by clk) | -1.332 | 5.123 | 8 |

## typ

Worst path:

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    70    0.339    0.000    0.000    2.000 v clk (in)
                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)
     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.102    0.001    2.127 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.047    0.198    0.223    2.350 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.198    0.005    2.355 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.140    0.212    2.567 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.140    0.000    2.567 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.213    0.209    2.776 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.213    0.000    2.776 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.101    0.160    2.936 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.101    0.000    2.936 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.196    0.186    3.122 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.196    0.000    3.123 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.127    0.179    3.302 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.127    0.000    3.302 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.197    0.193    3.495 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.197    0.000    3.495 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.108    0.163    3.658 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.108    0.001    3.659 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.191    0.183    3.842 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.191    0.000    3.842 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.040    0.122    3.965 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.040    0.000    3.965 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     3.965   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -3.965   data arrival time
---------------------------------------------------------------------------------
                                    -0.087   slack (VIOLATED)
```

Static chain, worst path through u_st15/Y (all 16 mirror stages).

```
Startpoint: u_fp0 (rising edge-triggered flip-flop clocked by clk)
Endpoint: u_f_co16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock clk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                   0.000    0.000    0.000 ^ u_fp0/CLK (sg13g2_dfrbp_1)
     4    0.026    0.112    0.246    0.246 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.112    0.002    0.248 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.011    0.098    0.127    0.374 v u_st0/Y (ubm_aoi21_x1)
                   0.098    0.000    0.375 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.169    0.178    0.552 ^ u_st1/Y (ubm_oai21_x1)
                   0.169    0.000    0.553 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.015    0.084    0.130    0.682 v u_st2/Y (ubm_aoi21_x2)
                   0.084    0.001    0.683 v u_st3/A2 (ubm_oai21_x2)
     2    0.014    0.104    0.119    0.801 ^ u_st3/Y (ubm_oai21_x2)
                   0.104    0.001    0.802 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.011    0.096    0.126    0.928 v u_st4/Y (ubm_aoi21_x1)
                   0.096    0.001    0.928 v u_st5/A2 (ubm_oai21_x1)
     2    0.020    0.204    0.201    1.130 ^ u_st5/Y (ubm_oai21_x1)
                   0.205    0.003    1.133 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.019    0.097    0.150    1.283 v u_st6/Y (ubm_aoi21_x2)
                   0.097    0.001    1.284 v u_st7/A2 (ubm_oai21_x2)
     2    0.013    0.100    0.120    1.404 ^ u_st7/Y (ubm_oai21_x2)
                   0.100    0.001    1.405 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.013    0.108    0.134    1.539 v u_st8/Y (ubm_aoi21_x1)
                   0.108    0.000    1.539 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.179    0.186    1.725 ^ u_st9/Y (ubm_oai21_x1)
                   0.179    0.001    1.726 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.022    0.099    0.150    1.876 v u_st10/Y (ubm_aoi21_x2)
                   0.099    0.001    1.876 v u_st11/A2 (ubm_oai21_x2)
     2    0.009    0.086    0.109    1.985 ^ u_st11/Y (ubm_oai21_x2)
                   0.086    0.001    1.986 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.009    0.087    0.111    2.097 v u_st12/Y (ubm_aoi21_x1)
                   0.087    0.000    2.097 v u_st13/A2 (ubm_oai21_x1)
     2    0.016    0.175    0.178    2.275 ^ u_st13/Y (ubm_oai21_x1)
                   0.175    0.001    2.275 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.017    0.089    0.137    2.412 v u_st14/Y (ubm_aoi21_x2)
                   0.089    0.001    2.413 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.069    0.092    2.505 ^ u_st15/Y (ubm_oai21_x2)
                   0.069    0.000    2.505 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.003    0.024    0.077    2.582 ^ u_o_co16/X (sg13g2_buf_1)
                   0.024    0.000    2.582 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     2.582   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.117    3.883   library setup time
                                     3.883   data required time
---------------------------------------------------------------------------------
                                     3.883   data required time
                                    -2.582   data arrival time
---------------------------------------------------------------------------------
                                     1.301   slack (MET)
```

NORA chain, worst path through u_dy7/Y (bit 8 of the discrete N/P stages): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    70    0.339    0.000    0.000    2.000 v clk (in)
                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)
     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.102    0.001    2.127 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.047    0.198    0.223    2.350 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.198    0.005    2.355 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.140    0.212    2.567 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.140    0.000    2.567 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.213    0.209    2.776 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.213    0.000    2.776 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.101    0.160    2.936 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.101    0.000    2.936 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.196    0.186    3.122 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.196    0.000    3.123 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.127    0.179    3.302 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.127    0.000    3.302 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.197    0.193    3.495 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.197    0.000    3.495 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.108    0.163    3.658 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.108    0.001    3.659 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.191    0.183    3.842 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.191    0.000    3.842 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.040    0.122    3.965 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.040    0.000    3.965 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     3.965   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -3.965   data arrival time
---------------------------------------------------------------------------------
                                    -0.087   slack (VIOLATED)
```

Wide gate, worst path through u_wp8/Y (dp_nor8 group propagate): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_pb8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    70    0.339    0.000    0.000    2.000 v clk (in)
                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)
     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.102    0.000    2.127 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.056    0.179    0.213    2.340 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.179    0.006    2.346 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.006    0.432    0.846    3.192 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.432    0.000    3.192 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.004    0.040    0.154    3.347 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.040    0.000    3.347 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     3.347   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -3.347   data arrival time
---------------------------------------------------------------------------------
                                     0.531   slack (MET)
```

## slow

Worst path:

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    70    0.323    0.000    0.000    2.000 v clk (in)
                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)
     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.151    0.000    2.165 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.046    0.302    0.350    2.516 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.302    0.005    2.520 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.225    0.351    2.872 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.225    0.000    2.872 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.326    0.332    3.204 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.326    0.000    3.204 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.159    0.263    3.468 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.159    0.000    3.468 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.293    3.761 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.300    0.000    3.762 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.202    0.293    4.055 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.202    0.000    4.055 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.306    4.361 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.300    0.000    4.361 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.170    0.266    4.627 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.170    0.001    4.628 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.293    0.291    4.919 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.293    0.000    4.920 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.062    0.203    5.122 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.062    0.000    5.123 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     5.123   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.210    3.790   library setup time
                                     3.790   data required time
---------------------------------------------------------------------------------
                                     3.790   data required time
                                    -5.123   data arrival time
---------------------------------------------------------------------------------
                                    -1.332   slack (VIOLATED)
```

Static chain, worst path through u_st15/Y (all 16 mirror stages).

```
Startpoint: u_fp0 (rising edge-triggered flip-flop clocked by clk)
Endpoint: u_f_co16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock clk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                   0.000    0.000    0.000 ^ u_fp0/CLK (sg13g2_dfrbp_1)
     4    0.026    0.169    0.383    0.383 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.169    0.001    0.385 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.011    0.154    0.203    0.588 v u_st0/Y (ubm_aoi21_x1)
                   0.154    0.000    0.588 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.254    0.277    0.865 ^ u_st1/Y (ubm_oai21_x1)
                   0.254    0.000    0.865 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.015    0.131    0.205    1.071 v u_st2/Y (ubm_aoi21_x2)
                   0.131    0.000    1.071 v u_st3/A2 (ubm_oai21_x2)
     2    0.014    0.158    0.186    1.257 ^ u_st3/Y (ubm_oai21_x2)
                   0.158    0.001    1.258 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.011    0.151    0.203    1.461 v u_st4/Y (ubm_aoi21_x1)
                   0.151    0.001    1.461 v u_st5/A2 (ubm_oai21_x1)
     2    0.019    0.308    0.316    1.777 ^ u_st5/Y (ubm_oai21_x1)
                   0.308    0.003    1.780 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.018    0.151    0.240    2.021 v u_st6/Y (ubm_aoi21_x2)
                   0.151    0.001    2.022 v u_st7/A2 (ubm_oai21_x2)
     2    0.013    0.151    0.189    2.211 ^ u_st7/Y (ubm_oai21_x2)
                   0.151    0.001    2.212 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.013    0.172    0.216    2.428 v u_st8/Y (ubm_aoi21_x1)
                   0.172    0.000    2.428 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.270    0.292    2.720 ^ u_st9/Y (ubm_oai21_x1)
                   0.270    0.001    2.721 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.021    0.156    0.238    2.959 v u_st10/Y (ubm_aoi21_x2)
                   0.156    0.001    2.960 v u_st11/A2 (ubm_oai21_x2)
     2    0.009    0.130    0.172    3.132 ^ u_st11/Y (ubm_oai21_x2)
                   0.130    0.001    3.133 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.009    0.136    0.178    3.311 v u_st12/Y (ubm_aoi21_x1)
                   0.136    0.000    3.311 v u_st13/A2 (ubm_oai21_x1)
     2    0.015    0.263    0.277    3.588 ^ u_st13/Y (ubm_oai21_x1)
                   0.263    0.001    3.589 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.017    0.139    0.217    3.806 v u_st14/Y (ubm_aoi21_x2)
                   0.139    0.001    3.806 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.104    0.145    3.952 ^ u_st15/Y (ubm_oai21_x2)
                   0.104    0.000    3.952 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.003    0.037    0.127    4.078 ^ u_o_co16/X (sg13g2_buf_1)
                   0.037    0.000    4.079 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     4.079   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.199    3.801   library setup time
                                     3.801   data required time
---------------------------------------------------------------------------------
                                     3.801   data required time
                                    -4.079   data arrival time
---------------------------------------------------------------------------------
                                    -0.278   slack (VIOLATED)
```

NORA chain, worst path through u_dy7/Y (bit 8 of the discrete N/P stages): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    70    0.323    0.000    0.000    2.000 v clk (in)
                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)
     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.151    0.000    2.165 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.046    0.302    0.350    2.516 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.302    0.005    2.520 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.225    0.351    2.872 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.225    0.000    2.872 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.326    0.332    3.204 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.326    0.000    3.204 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.159    0.263    3.468 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.159    0.000    3.468 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.293    3.761 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.300    0.000    3.762 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.202    0.293    4.055 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.202    0.000    4.055 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.306    4.361 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.300    0.000    4.361 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.170    0.266    4.627 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.170    0.001    4.628 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.293    0.291    4.919 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.293    0.000    4.920 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.062    0.203    5.122 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.062    0.000    5.123 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     5.123   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.210    3.790   library setup time
                                     3.790   data required time
---------------------------------------------------------------------------------
                                     3.790   data required time
                                    -5.123   data arrival time
---------------------------------------------------------------------------------
                                    -1.332   slack (VIOLATED)
```

Wide gate, worst path through u_wp8/Y (dp_nor8 group propagate): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_pb8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    70    0.323    0.000    0.000    2.000 v clk (in)
                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)
     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.151    0.000    2.165 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.055    0.290    0.343    2.508 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.290    0.006    2.514 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.006    0.638    1.344    3.858 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.638    0.000    3.858 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.003    0.061    0.261    4.120 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.061    0.000    4.120 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     4.120   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.209    3.791   library setup time
                                     3.791   data required time
---------------------------------------------------------------------------------
                                     3.791   data required time
                                    -4.120   data arrival time
---------------------------------------------------------------------------------
                                    -0.329   slack (VIOLATED)
```
