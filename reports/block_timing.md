# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0, parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -1.127 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd16 (rising edge-triggered flip-flop clocked by clk) | -1.127 | 5.009 | 8 |
| slow | -3.007 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd16 (rising edge-triggered flip-flop clocked by clk) | -3.007 | 6.805 | 8 |

## typ

Worst path:

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd16 (rising edge-triggered flip-flop clocked by clk)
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
     6    0.076    0.312    0.299    2.426 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.312    0.007    2.434 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.244    2.678 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.146    0.000    2.678 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.214    0.211    2.889 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.214    0.000    2.889 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.102    0.160    3.049 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.102    0.000    3.049 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.200    0.186    3.235 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.200    0.000    3.236 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.180    3.416 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.416 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.198    0.194    3.610 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.198    0.000    3.610 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.110    0.163    3.773 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.110    0.001    3.774 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.219    0.203    3.977 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.219    0.001    3.978 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.015    0.242    0.490    4.468 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.242    0.001    4.469 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.008    0.160    0.433    4.902 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.160    0.000    4.902 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.028    0.106    5.009 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.028    0.000    5.009 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.009   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -5.009   data arrival time
---------------------------------------------------------------------------------
                                    -1.127   slack (VIOLATED)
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
     2    0.013    0.109    0.134    1.539 v u_st8/Y (ubm_aoi21_x1)
                   0.109    0.000    1.539 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.180    0.187    1.726 ^ u_st9/Y (ubm_oai21_x1)
                   0.180    0.001    1.726 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.022    0.099    0.150    1.876 v u_st10/Y (ubm_aoi21_x2)
                   0.099    0.001    1.877 v u_st11/A2 (ubm_oai21_x2)
     2    0.009    0.086    0.109    1.986 ^ u_st11/Y (ubm_oai21_x2)
                   0.086    0.001    1.987 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.009    0.089    0.111    2.098 v u_st12/Y (ubm_aoi21_x1)
                   0.089    0.000    2.098 v u_st13/A2 (ubm_oai21_x1)
     2    0.016    0.175    0.178    2.276 ^ u_st13/Y (ubm_oai21_x1)
                   0.175    0.001    2.277 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.017    0.089    0.137    2.414 v u_st14/Y (ubm_aoi21_x2)
                   0.089    0.001    2.414 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.070    0.092    2.506 ^ u_st15/Y (ubm_oai21_x2)
                   0.070    0.000    2.506 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.003    0.024    0.078    2.584 ^ u_o_co16/X (sg13g2_buf_1)
                   0.024    0.000    2.584 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     2.584   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.117    3.883   library setup time
                                     3.883   data required time
---------------------------------------------------------------------------------
                                     3.883   data required time
                                    -2.584   data arrival time
---------------------------------------------------------------------------------
                                     1.299   slack (MET)
```

NORA chain, worst path through u_dy7/Y (bit 8 of the discrete N/P stages): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd16 (rising edge-triggered flip-flop clocked by clk)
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
     6    0.076    0.312    0.299    2.426 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.312    0.007    2.434 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.244    2.678 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.146    0.000    2.678 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.214    0.211    2.889 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.214    0.000    2.889 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.102    0.160    3.049 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.102    0.000    3.049 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.200    0.186    3.235 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.200    0.000    3.236 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.180    3.416 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.416 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.198    0.194    3.610 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.198    0.000    3.610 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.110    0.163    3.773 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.110    0.001    3.774 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.219    0.203    3.977 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.219    0.001    3.978 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.015    0.242    0.490    4.468 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.242    0.001    4.469 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.008    0.160    0.433    4.902 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.160    0.000    4.902 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.028    0.106    5.009 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.028    0.000    5.009 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.009   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -5.009   data arrival time
---------------------------------------------------------------------------------
                                    -1.127   slack (VIOLATED)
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

NORA slices, worst path through u_ds1/CO (bit 16: the discrete stages, then two ubm_carry4_dyn): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd16 (rising edge-triggered flip-flop clocked by clk)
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
     6    0.076    0.312    0.299    2.426 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.312    0.007    2.434 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.244    2.678 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.146    0.000    2.678 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.214    0.211    2.889 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.214    0.000    2.889 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.102    0.160    3.049 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.102    0.000    3.049 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.200    0.186    3.235 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.200    0.000    3.236 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.180    3.416 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.416 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.198    0.194    3.610 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.198    0.000    3.610 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.110    0.163    3.773 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.110    0.001    3.774 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.219    0.203    3.977 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.219    0.001    3.978 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.015    0.242    0.490    4.468 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.242    0.001    4.469 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.008    0.160    0.433    4.902 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.160    0.000    4.902 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.028    0.106    5.009 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.028    0.000    5.009 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.009   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -5.009   data arrival time
---------------------------------------------------------------------------------
                                    -1.127   slack (VIOLATED)
```

## slow

Worst path:

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd16 (rising edge-triggered flip-flop clocked by clk)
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
     6    0.074    0.473    0.469    2.634 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.473    0.007    2.641 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.233    0.405    3.047 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.233    0.000    3.047 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.327    0.335    3.382 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.327    0.000    3.382 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.161    0.264    3.646 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.161    0.000    3.646 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.305    0.294    3.940 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.305    0.000    3.940 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.206    0.295    4.235 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.206    0.000    4.235 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.303    0.307    4.542 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.303    0.000    4.543 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.174    0.267    4.810 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.174    0.001    4.811 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.012    0.335    0.321    5.132 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.335    0.001    5.133 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.015    0.371    0.793    5.925 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.371    0.001    5.926 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.007    0.246    0.704    6.630 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.246    0.000    6.630 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.043    0.174    6.805 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.043    0.000    6.805 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.805   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.202    3.798   library setup time
                                     3.798   data required time
---------------------------------------------------------------------------------
                                     3.798   data required time
                                    -6.805   data arrival time
---------------------------------------------------------------------------------
                                    -3.007   slack (VIOLATED)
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
     2    0.013    0.174    0.216    2.428 v u_st8/Y (ubm_aoi21_x1)
                   0.174    0.000    2.428 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.271    0.293    2.721 ^ u_st9/Y (ubm_oai21_x1)
                   0.271    0.001    2.722 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.021    0.156    0.239    2.960 v u_st10/Y (ubm_aoi21_x2)
                   0.156    0.001    2.961 v u_st11/A2 (ubm_oai21_x2)
     2    0.009    0.130    0.172    3.133 ^ u_st11/Y (ubm_oai21_x2)
                   0.130    0.001    3.134 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.009    0.139    0.178    3.312 v u_st12/Y (ubm_aoi21_x1)
                   0.139    0.000    3.312 v u_st13/A2 (ubm_oai21_x1)
     2    0.015    0.264    0.278    3.590 ^ u_st13/Y (ubm_oai21_x1)
                   0.264    0.001    3.591 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.017    0.140    0.217    3.808 v u_st14/Y (ubm_aoi21_x2)
                   0.140    0.001    3.809 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.106    0.145    3.954 ^ u_st15/Y (ubm_oai21_x2)
                   0.106    0.000    3.954 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.003    0.037    0.128    4.082 ^ u_o_co16/X (sg13g2_buf_1)
                   0.037    0.000    4.082 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     4.082   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.199    3.801   library setup time
                                     3.801   data required time
---------------------------------------------------------------------------------
                                     3.801   data required time
                                    -4.082   data arrival time
---------------------------------------------------------------------------------
                                    -0.281   slack (VIOLATED)
```

NORA chain, worst path through u_dy7/Y (bit 8 of the discrete N/P stages): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd16 (rising edge-triggered flip-flop clocked by clk)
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
     6    0.074    0.473    0.469    2.634 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.473    0.007    2.641 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.233    0.405    3.047 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.233    0.000    3.047 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.327    0.335    3.382 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.327    0.000    3.382 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.161    0.264    3.646 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.161    0.000    3.646 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.305    0.294    3.940 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.305    0.000    3.940 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.206    0.295    4.235 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.206    0.000    4.235 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.303    0.307    4.542 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.303    0.000    4.543 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.174    0.267    4.810 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.174    0.001    4.811 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.012    0.335    0.321    5.132 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.335    0.001    5.133 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.015    0.371    0.793    5.925 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.371    0.001    5.926 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.007    0.246    0.704    6.630 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.246    0.000    6.630 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.043    0.174    6.805 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.043    0.000    6.805 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.805   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.202    3.798   library setup time
                                     3.798   data required time
---------------------------------------------------------------------------------
                                     3.798   data required time
                                    -6.805   data arrival time
---------------------------------------------------------------------------------
                                    -3.007   slack (VIOLATED)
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

NORA slices, worst path through u_ds1/CO (bit 16: the discrete stages, then two ubm_carry4_dyn): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cd16 (rising edge-triggered flip-flop clocked by clk)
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
     6    0.074    0.473    0.469    2.634 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.473    0.007    2.641 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.014    0.233    0.405    3.047 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.233    0.000    3.047 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.327    0.335    3.382 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.327    0.000    3.382 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.161    0.264    3.646 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.161    0.000    3.646 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.305    0.294    3.940 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.305    0.000    3.940 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.206    0.295    4.235 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.206    0.000    4.235 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.303    0.307    4.542 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.303    0.000    4.543 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.174    0.267    4.810 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.174    0.001    4.811 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.012    0.335    0.321    5.132 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.335    0.001    5.133 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.015    0.371    0.793    5.925 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.371    0.001    5.926 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.007    0.246    0.704    6.630 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.246    0.000    6.630 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.043    0.174    6.805 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.043    0.000    6.805 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.805   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.202    3.798   library setup time
                                     3.798   data required time
---------------------------------------------------------------------------------
                                     3.798   data required time
                                    -6.805   data arrival time
---------------------------------------------------------------------------------
                                    -3.007   slack (VIOLATED)
```
