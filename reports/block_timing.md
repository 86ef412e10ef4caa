# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0, parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -5.453 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cb16 (rising edge-triggered flip-flop clocked by clk) | -5.453 | 9.333 | 16 |
| slow | -9.900 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cb16 (rising edge-triggered flip-flop clocked by clk) | -9.900 | 13.695 | 16 |

## typ

Worst path:

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cb16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    86    0.430    0.000    0.000    2.000 v clk (in)
                   0.094    0.047    2.047 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.147    0.156    2.202 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.147    0.001    2.203 ^ u_pck2/CK (ubm_pckbuf_x1)
     8    0.143    0.584    0.495    2.698 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.584    0.006    2.705 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.011    0.025    0.374    3.079 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.025    0.000    3.079 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.008    0.418    0.447    3.527 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.418    0.000    3.527 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.025    0.315    3.842 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.025    0.002    3.843 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.008    0.410    0.441    4.284 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.410    0.001    4.285 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.015    0.026    0.315    4.600 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    4.601 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.016    0.522    0.529    5.129 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.522    0.003    5.132 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.011    0.025    0.333    5.465 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.025    0.001    5.466 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.014    0.503    0.514    5.980 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.503    0.001    5.981 ^ u_bi8/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.026    0.330    6.310 v u_bi8/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    6.312 v u_bi9/A2 (ubm_bp_oai21_x1)
     2    0.010    0.437    0.463    6.774 ^ u_bi9/Y (ubm_bp_oai21_x1)
                   0.437    0.001    6.775 ^ u_bi10/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.025    0.318    7.093 v u_bi10/Y (ubm_bn_aoi21_x1)
                   0.025    0.001    7.094 v u_bi11/A2 (ubm_bp_oai21_x1)
     2    0.014    0.496    0.508    7.603 ^ u_bi11/Y (ubm_bp_oai21_x1)
                   0.496    0.001    7.603 ^ u_bi12/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.026    0.329    7.932 v u_bi12/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    7.933 v u_bi13/A2 (ubm_bp_oai21_x1)
     2    0.015    0.509    0.519    8.452 ^ u_bi13/Y (ubm_bp_oai21_x1)
                   0.509    0.001    8.453 ^ u_bi14/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.026    0.331    8.784 v u_bi14/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    8.784 v u_bi15/A2 (ubm_bp_oai21_x1)
     1    0.005    0.369    0.409    9.193 ^ u_bi15/Y (ubm_bp_oai21_x1)
                   0.369    0.000    9.194 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.002    0.031    0.140    9.333 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.031    0.000    9.333 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                     9.333   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.119    3.881   library setup time
                                     3.881   data required time
---------------------------------------------------------------------------------
                                     3.881   data required time
                                    -9.333   data arrival time
---------------------------------------------------------------------------------
                                    -5.453   slack (VIOLATED)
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
     5    0.030    0.129    0.258    0.258 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.129    0.002    0.260 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.010    0.095    0.128    0.388 v u_st0/Y (ubm_aoi21_x1)
                   0.095    0.000    0.388 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.171    0.177    0.565 ^ u_st1/Y (ubm_oai21_x1)
                   0.171    0.000    0.565 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.013    0.080    0.124    0.689 v u_st2/Y (ubm_aoi21_x2)
                   0.080    0.004    0.693 v u_st3/A2 (ubm_oai21_x2)
     2    0.015    0.107    0.118    0.811 ^ u_st3/Y (ubm_oai21_x2)
                   0.107    0.001    0.812 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.012    0.103    0.130    0.942 v u_st4/Y (ubm_aoi21_x1)
                   0.103    0.000    0.942 v u_st5/A2 (ubm_oai21_x1)
     2    0.021    0.215    0.212    1.154 ^ u_st5/Y (ubm_oai21_x1)
                   0.215    0.001    1.155 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.016    0.093    0.145    1.301 v u_st6/Y (ubm_aoi21_x2)
                   0.093    0.001    1.301 v u_st7/A2 (ubm_oai21_x2)
     2    0.012    0.097    0.114    1.415 ^ u_st7/Y (ubm_oai21_x2)
                   0.097    0.001    1.416 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.011    0.101    0.123    1.539 v u_st8/Y (ubm_aoi21_x1)
                   0.101    0.000    1.539 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.180    0.183    1.722 ^ u_st9/Y (ubm_oai21_x1)
                   0.180    0.003    1.725 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.015    0.084    0.132    1.856 v u_st10/Y (ubm_aoi21_x2)
                   0.084    0.000    1.857 v u_st11/A2 (ubm_oai21_x2)
     2    0.012    0.097    0.110    1.967 ^ u_st11/Y (ubm_oai21_x2)
                   0.097    0.001    1.968 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.014    0.115    0.136    2.104 v u_st12/Y (ubm_aoi21_x1)
                   0.115    0.001    2.105 v u_st13/A2 (ubm_oai21_x1)
     2    0.021    0.214    0.214    2.319 ^ u_st13/Y (ubm_oai21_x1)
                   0.214    0.004    2.322 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.016    0.093    0.145    2.467 v u_st14/Y (ubm_aoi21_x2)
                   0.093    0.002    2.469 v u_st15/A2 (ubm_oai21_x2)
     1    0.006    0.078    0.098    2.567 ^ u_st15/Y (ubm_oai21_x2)
                   0.078    0.000    2.567 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.007    0.040    0.093    2.661 ^ u_o_co16/X (sg13g2_buf_1)
                   0.040    0.000    2.661 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     2.661   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -2.661   data arrival time
---------------------------------------------------------------------------------
                                     1.217   slack (MET)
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
    86    0.430    0.000    0.000    2.000 v clk (in)
                   0.094    0.047    2.047 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.147    0.156    2.202 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.147    0.001    2.203 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.085    0.350    0.338    2.541 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.350    0.010    2.551 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.109    0.219    2.770 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.109    0.000    2.770 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.217    0.201    2.971 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.217    0.000    2.972 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.016    0.160    0.208    3.179 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.160    0.001    3.180 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.171    0.180    3.360 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.171    0.001    3.361 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.148    0.185    3.545 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.148    0.001    3.546 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.181    0.184    3.730 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.181    0.000    3.731 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.173    3.903 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.904 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.012    0.207    0.200    4.103 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.207    0.001    4.104 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.012    0.211    0.464    4.568 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.211    0.002    4.569 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.004    0.124    0.397    4.966 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.124    0.000    4.967 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.028    0.098    5.064 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.028    0.000    5.065 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.065   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -5.065   data arrival time
---------------------------------------------------------------------------------
                                    -1.183   slack (VIOLATED)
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
    86    0.430    0.000    0.000    2.000 v clk (in)
                   0.094    0.047    2.047 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.147    0.156    2.202 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.147    0.000    2.203 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.053    0.169    0.227    2.430 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.169    0.004    2.433 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.005    0.382    0.803    3.236 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.382    0.000    3.236 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.007    0.049    0.158    3.394 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.049    0.000    3.395 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     3.395   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.125    3.875   library setup time
                                     3.875   data required time
---------------------------------------------------------------------------------
                                     3.875   data required time
                                    -3.395   data arrival time
---------------------------------------------------------------------------------
                                     0.481   slack (MET)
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
    86    0.430    0.000    0.000    2.000 v clk (in)
                   0.094    0.047    2.047 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.147    0.156    2.202 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.147    0.001    2.203 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.085    0.350    0.338    2.541 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.350    0.010    2.551 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.109    0.219    2.770 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.109    0.000    2.770 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.217    0.201    2.971 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.217    0.000    2.972 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.016    0.160    0.208    3.179 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.160    0.001    3.180 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.171    0.180    3.360 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.171    0.001    3.361 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.148    0.185    3.545 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.148    0.001    3.546 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.181    0.184    3.730 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.181    0.000    3.731 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.173    3.903 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.904 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.012    0.207    0.200    4.103 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.207    0.001    4.104 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.012    0.211    0.464    4.568 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.211    0.002    4.569 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.004    0.124    0.397    4.966 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.124    0.000    4.967 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.028    0.098    5.064 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.028    0.000    5.065 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.065   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -5.065   data arrival time
---------------------------------------------------------------------------------
                                    -1.183   slack (VIOLATED)
```

## slow

Worst path:

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cb16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    86    0.410    0.000    0.000    2.000 v clk (in)
                   0.090    0.045    2.045 v u_ckinv/A (sg13g2_inv_1)
     3    0.033    0.214    0.210    2.254 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.214    0.001    2.255 ^ u_pck2/CK (ubm_pckbuf_x1)
     8    0.141    0.883    0.775    3.030 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.883    0.006    3.036 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.011    0.043    0.631    3.667 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.043    0.000    3.668 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.008    0.653    0.701    4.369 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.653    0.000    4.369 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.043    0.530    4.899 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.043    0.002    4.901 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.008    0.640    0.692    5.592 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.640    0.001    5.593 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.015    0.045    0.531    6.124 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.045    0.000    6.125 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.015    0.815    0.814    6.938 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.815    0.003    6.941 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.011    0.043    0.559    7.500 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.043    0.001    7.501 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.014    0.785    0.793    8.294 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.785    0.001    8.294 ^ u_bi8/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.554    8.849 v u_bi8/Y (ubm_bn_aoi21_x1)
                   0.044    0.001    8.850 v u_bi9/A2 (ubm_bp_oai21_x1)
     2    0.010    0.683    0.722    9.572 ^ u_bi9/Y (ubm_bp_oai21_x1)
                   0.683    0.001    9.573 ^ u_bi10/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.043    0.536   10.109 v u_bi10/Y (ubm_bn_aoi21_x1)
                   0.043    0.001   10.109 v u_bi11/A2 (ubm_bp_oai21_x1)
     2    0.013    0.774    0.785   10.894 ^ u_bi11/Y (ubm_bp_oai21_x1)
                   0.774    0.001   10.895 ^ u_bi12/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.552   11.447 v u_bi12/Y (ubm_bn_aoi21_x1)
                   0.044    0.001   11.448 v u_bi13/A2 (ubm_bp_oai21_x1)
     2    0.014    0.795    0.800   12.248 ^ u_bi13/Y (ubm_bp_oai21_x1)
                   0.795    0.001   12.249 ^ u_bi14/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.556   12.805 v u_bi14/Y (ubm_bn_aoi21_x1)
                   0.044    0.000   12.806 v u_bi15/A2 (ubm_bp_oai21_x1)
     1    0.005    0.578    0.650   13.455 ^ u_bi15/Y (ubm_bp_oai21_x1)
                   0.578    0.000   13.455 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.001    0.049    0.240   13.695 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.049    0.000   13.695 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                    13.695   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.204    3.796   library setup time
                                     3.796   data required time
---------------------------------------------------------------------------------
                                     3.796   data required time
                                   -13.695   data arrival time
---------------------------------------------------------------------------------
                                    -9.900   slack (VIOLATED)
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
     5    0.030    0.195    0.401    0.401 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.195    0.002    0.403 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.010    0.149    0.205    0.608 v u_st0/Y (ubm_aoi21_x1)
                   0.149    0.000    0.608 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.257    0.276    0.884 ^ u_st1/Y (ubm_oai21_x1)
                   0.257    0.000    0.884 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.012    0.125    0.197    1.081 v u_st2/Y (ubm_aoi21_x2)
                   0.125    0.003    1.085 v u_st3/A2 (ubm_oai21_x2)
     2    0.014    0.163    0.185    1.270 ^ u_st3/Y (ubm_oai21_x2)
                   0.163    0.001    1.271 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.011    0.163    0.210    1.481 v u_st4/Y (ubm_aoi21_x1)
                   0.163    0.000    1.481 v u_st5/A2 (ubm_oai21_x1)
     2    0.020    0.325    0.332    1.814 ^ u_st5/Y (ubm_oai21_x1)
                   0.325    0.001    1.815 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.015    0.144    0.234    2.049 v u_st6/Y (ubm_aoi21_x2)
                   0.144    0.000    2.049 v u_st7/A2 (ubm_oai21_x2)
     2    0.011    0.147    0.179    2.228 ^ u_st7/Y (ubm_oai21_x2)
                   0.147    0.001    2.229 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.010    0.160    0.198    2.427 v u_st8/Y (ubm_aoi21_x1)
                   0.160    0.000    2.427 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.271    0.287    2.714 ^ u_st9/Y (ubm_oai21_x1)
                   0.271    0.002    2.717 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.014    0.132    0.209    2.926 v u_st10/Y (ubm_aoi21_x2)
                   0.132    0.000    2.926 v u_st11/A2 (ubm_oai21_x2)
     2    0.011    0.147    0.173    3.100 ^ u_st11/Y (ubm_oai21_x2)
                   0.147    0.001    3.101 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.014    0.182    0.220    3.321 v u_st12/Y (ubm_aoi21_x1)
                   0.182    0.000    3.321 v u_st13/A2 (ubm_oai21_x1)
     2    0.020    0.324    0.337    3.658 ^ u_st13/Y (ubm_oai21_x1)
                   0.324    0.004    3.662 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.015    0.144    0.234    3.896 v u_st14/Y (ubm_aoi21_x2)
                   0.144    0.002    3.898 v u_st15/A2 (ubm_oai21_x2)
     1    0.006    0.119    0.154    4.052 ^ u_st15/Y (ubm_oai21_x2)
                   0.119    0.000    4.052 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.007    0.061    0.152    4.204 ^ u_o_co16/X (sg13g2_buf_1)
                   0.061    0.000    4.204 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     4.204   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.209    3.791   library setup time
                                     3.791   data required time
---------------------------------------------------------------------------------
                                     3.791   data required time
                                    -4.204   data arrival time
---------------------------------------------------------------------------------
                                    -0.414   slack (VIOLATED)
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
    86    0.410    0.000    0.000    2.000 v clk (in)
                   0.090    0.045    2.045 v u_ckinv/A (sg13g2_inv_1)
     3    0.033    0.214    0.210    2.254 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.214    0.001    2.255 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.084    0.533    0.532    2.787 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.533    0.010    2.797 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.172    0.367    3.163 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.172    0.000    3.164 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.333    0.318    3.482 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.333    0.000    3.482 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.015    0.255    0.341    3.823 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.255    0.001    3.824 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.262    0.286    4.110 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.262    0.001    4.110 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.235    0.301    4.411 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.235    0.001    4.412 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.275    0.292    4.704 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.275    0.000    4.705 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.011    0.205    0.281    4.986 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.205    0.000    4.986 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.011    0.317    0.316    5.303 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.317    0.001    5.303 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.012    0.323    0.750    6.053 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.323    0.002    6.055 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.004    0.189    0.646    6.701 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.189    0.000    6.702 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.043    0.160    6.861 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.043    0.000    6.862 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.862   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.202    3.798   library setup time
                                     3.798   data required time
---------------------------------------------------------------------------------
                                     3.798   data required time
                                    -6.862   data arrival time
---------------------------------------------------------------------------------
                                    -3.064   slack (VIOLATED)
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
    86    0.410    0.000    0.000    2.000 v clk (in)
                   0.090    0.045    2.045 v u_ckinv/A (sg13g2_inv_1)
     3    0.033    0.214    0.210    2.254 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.214    0.000    2.255 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.052    0.275    0.362    2.616 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.275    0.003    2.620 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.005    0.561    1.276    3.896 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.561    0.000    3.896 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.007    0.074    0.262    4.158 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.074    0.000    4.158 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     4.158   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.215    3.785   library setup time
                                     3.785   data required time
---------------------------------------------------------------------------------
                                     3.785   data required time
                                    -4.158   data arrival time
---------------------------------------------------------------------------------
                                    -0.373   slack (VIOLATED)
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
    86    0.410    0.000    0.000    2.000 v clk (in)
                   0.090    0.045    2.045 v u_ckinv/A (sg13g2_inv_1)
     3    0.033    0.214    0.210    2.254 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.214    0.001    2.255 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.084    0.533    0.532    2.787 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.533    0.010    2.797 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.172    0.367    3.163 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.172    0.000    3.164 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.333    0.318    3.482 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.333    0.000    3.482 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.015    0.255    0.341    3.823 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.255    0.001    3.824 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.262    0.286    4.110 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.262    0.001    4.110 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.235    0.301    4.411 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.235    0.001    4.412 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.275    0.292    4.704 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.275    0.000    4.705 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.011    0.205    0.281    4.986 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.205    0.000    4.986 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.011    0.317    0.316    5.303 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.317    0.001    5.303 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.012    0.323    0.750    6.053 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.323    0.002    6.055 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.004    0.189    0.646    6.701 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.189    0.000    6.702 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.003    0.043    0.160    6.861 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.043    0.000    6.862 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.862   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.202    3.798   library setup time
                                     3.798   data required time
---------------------------------------------------------------------------------
                                     3.798   data required time
                                    -6.862   data arrival time
---------------------------------------------------------------------------------
                                    -3.064   slack (VIOLATED)
```
