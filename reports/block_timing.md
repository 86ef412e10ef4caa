# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0, parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -5.449 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cb16 (rising edge-triggered flip-flop clocked by clk) | -5.449 | 9.329 | 16 |
| slow | -9.921 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cb16 (rising edge-triggered flip-flop clocked by clk) | -9.921 | 13.714 | 16 |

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
    88    0.435    0.000    0.000    2.000 v clk (in)
                   0.066    0.033    2.033 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.143    2.176 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.176 ^ u_pck2/CK (ubm_pckbuf_x1)
     9    0.164    0.666    0.561    2.737 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.666    0.005    2.743 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.012    0.026    0.389    3.132 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    3.132 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.008    0.404    0.437    3.569 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.404    0.000    3.569 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.025    0.313    3.882 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.025    0.001    3.883 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.015    0.509    0.519    4.402 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.509    0.001    4.402 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.011    0.026    0.331    4.733 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    4.733 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.013    0.482    0.497    5.230 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.482    0.002    5.233 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.026    0.327    5.559 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    5.560 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.448    0.471    6.031 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.448    0.001    6.032 ^ u_bi8/A2 (ubm_bn_aoi21_x1)
     2    0.015    0.026    0.321    6.354 v u_bi8/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    6.355 v u_bi9/A2 (ubm_bp_oai21_x1)
     2    0.009    0.427    0.454    6.809 ^ u_bi9/Y (ubm_bp_oai21_x1)
                   0.427    0.001    6.810 ^ u_bi10/A2 (ubm_bn_aoi21_x1)
     2    0.016    0.027    0.318    7.128 v u_bi10/Y (ubm_bn_aoi21_x1)
                   0.027    0.002    7.130 v u_bi11/A2 (ubm_bp_oai21_x1)
     2    0.015    0.507    0.518    7.648 ^ u_bi11/Y (ubm_bp_oai21_x1)
                   0.507    0.001    7.649 ^ u_bi12/A2 (ubm_bn_aoi21_x1)
     2    0.007    0.025    0.329    7.978 v u_bi12/Y (ubm_bn_aoi21_x1)
                   0.025    0.002    7.980 v u_bi13/A2 (ubm_bp_oai21_x1)
     2    0.011    0.462    0.481    8.461 ^ u_bi13/Y (ubm_bp_oai21_x1)
                   0.462    0.000    8.461 ^ u_bi14/A2 (ubm_bn_aoi21_x1)
     2    0.018    0.027    0.325    8.786 v u_bi14/Y (ubm_bn_aoi21_x1)
                   0.027    0.001    8.787 v u_bi15/A2 (ubm_bp_oai21_x1)
     1    0.004    0.355    0.399    9.186 ^ u_bi15/Y (ubm_bp_oai21_x1)
                   0.355    0.000    9.186 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.003    0.035    0.142    9.329 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.035    0.000    9.329 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                     9.329   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.121    3.879   library setup time
                                     3.879   data required time
---------------------------------------------------------------------------------
                                     3.879   data required time
                                    -9.329   data arrival time
---------------------------------------------------------------------------------
                                    -5.449   slack (VIOLATED)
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
     5    0.026    0.113    0.247    0.247 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.113    0.000    0.248 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.014    0.111    0.139    0.387 v u_st0/Y (ubm_aoi21_x1)
                   0.111    0.000    0.387 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.166    0.177    0.564 ^ u_st1/Y (ubm_oai21_x1)
                   0.166    0.002    0.566 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.021    0.094    0.142    0.708 v u_st2/Y (ubm_aoi21_x2)
                   0.094    0.001    0.709 v u_st3/A2 (ubm_oai21_x2)
     2    0.011    0.094    0.113    0.822 ^ u_st3/Y (ubm_oai21_x2)
                   0.094    0.000    0.822 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.009    0.091    0.113    0.935 v u_st4/Y (ubm_aoi21_x1)
                   0.091    0.001    0.936 v u_st5/A2 (ubm_oai21_x1)
     2    0.017    0.187    0.186    1.122 ^ u_st5/Y (ubm_oai21_x1)
                   0.187    0.001    1.123 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.015    0.087    0.136    1.259 v u_st6/Y (ubm_aoi21_x2)
                   0.087    0.001    1.259 v u_st7/A2 (ubm_oai21_x2)
     2    0.018    0.119    0.131    1.391 ^ u_st7/Y (ubm_oai21_x2)
                   0.119    0.001    1.392 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.011    0.109    0.128    1.520 v u_st8/Y (ubm_aoi21_x1)
                   0.109    0.000    1.521 v u_st9/A2 (ubm_oai21_x1)
     2    0.015    0.177    0.180    1.701 ^ u_st9/Y (ubm_oai21_x1)
                   0.177    0.003    1.704 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.014    0.083    0.130    1.835 v u_st10/Y (ubm_aoi21_x2)
                   0.083    0.000    1.835 v u_st11/A2 (ubm_oai21_x2)
     2    0.010    0.095    0.106    1.941 ^ u_st11/Y (ubm_oai21_x2)
                   0.095    0.002    1.942 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.014    0.117    0.132    2.075 v u_st12/Y (ubm_aoi21_x1)
                   0.117    0.002    2.077 v u_st13/A2 (ubm_oai21_x1)
     2    0.017    0.189    0.195    2.272 ^ u_st13/Y (ubm_oai21_x1)
                   0.189    0.002    2.273 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.017    0.091    0.141    2.415 v u_st14/Y (ubm_aoi21_x2)
                   0.091    0.000    2.415 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.077    0.095    2.510 ^ u_st15/Y (ubm_oai21_x2)
                   0.077    0.000    2.510 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.004    0.028    0.084    2.594 ^ u_o_co16/X (sg13g2_buf_1)
                   0.028    0.000    2.594 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     2.594   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -2.594   data arrival time
---------------------------------------------------------------------------------
                                     1.288   slack (MET)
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
    88    0.435    0.000    0.000    2.000 v clk (in)
                   0.066    0.033    2.033 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.143    2.176 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.177 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.088    0.362    0.354    2.531 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.362    0.002    2.533 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.019    0.193    0.293    2.826 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.193    0.001    2.827 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.011    0.204    0.213    3.040 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.204    0.000    3.040 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.021    0.207    0.241    3.281 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.207    0.001    3.282 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.013    0.223    0.232    3.513 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.223    0.001    3.514 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.196    3.710 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.146    0.001    3.711 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.202    0.200    3.912 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.202    0.000    3.912 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.191    4.103 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.146    0.001    4.103 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.011    0.208    0.205    4.308 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.208    0.001    4.309 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.017    0.262    0.502    4.811 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.262    0.001    4.812 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.011    0.193    0.463    5.276 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.193    0.001    5.277 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.006    0.039    0.122    5.398 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.039    0.000    5.398 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.398   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -5.398   data arrival time
---------------------------------------------------------------------------------
                                    -1.520   slack (VIOLATED)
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
    88    0.435    0.000    0.000    2.000 v clk (in)
                   0.066    0.033    2.033 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.143    2.176 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.177 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.060    0.193    0.244    2.421 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.193    0.004    2.426 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.005    0.400    0.822    3.248 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.400    0.000    3.248 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.006    0.046    0.158    3.406 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.046    0.000    3.406 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     3.406   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.124    3.876   library setup time
                                     3.876   data required time
---------------------------------------------------------------------------------
                                     3.876   data required time
                                    -3.406   data arrival time
---------------------------------------------------------------------------------
                                     0.470   slack (MET)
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
    88    0.435    0.000    0.000    2.000 v clk (in)
                   0.066    0.033    2.033 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.143    2.176 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.177 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.088    0.362    0.354    2.531 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.362    0.002    2.533 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.019    0.193    0.293    2.826 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.193    0.001    2.827 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.011    0.204    0.213    3.040 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.204    0.000    3.040 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.021    0.207    0.241    3.281 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.207    0.001    3.282 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.013    0.223    0.232    3.513 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.223    0.001    3.514 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.196    3.710 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.146    0.001    3.711 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.202    0.200    3.912 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.202    0.000    3.912 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.146    0.191    4.103 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.146    0.001    4.103 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.011    0.208    0.205    4.308 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.208    0.001    4.309 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.017    0.262    0.502    4.811 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.262    0.001    4.812 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.011    0.193    0.463    5.276 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.193    0.001    5.277 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.006    0.039    0.122    5.398 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.039    0.000    5.398 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.398   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -5.398   data arrival time
---------------------------------------------------------------------------------
                                    -1.520   slack (VIOLATED)
```

BiCMOS chain, worst path through u_bi7/Y (bit 8 of the discrete bn/bp stages): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cb16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    88    0.435    0.000    0.000    2.000 v clk (in)
                   0.066    0.033    2.033 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.143    2.176 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.176 ^ u_pck2/CK (ubm_pckbuf_x1)
     9    0.164    0.666    0.561    2.737 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.666    0.005    2.743 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.012    0.026    0.389    3.132 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    3.132 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.008    0.404    0.437    3.569 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.404    0.000    3.569 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.025    0.313    3.882 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.025    0.001    3.883 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.015    0.509    0.519    4.402 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.509    0.001    4.402 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.011    0.026    0.331    4.733 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    4.733 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.013    0.482    0.497    5.230 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.482    0.002    5.233 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.026    0.327    5.559 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    5.560 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.448    0.471    6.031 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.448    0.001    6.032 ^ u_bi8/A2 (ubm_bn_aoi21_x1)
     2    0.015    0.026    0.321    6.354 v u_bi8/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    6.355 v u_bi9/A2 (ubm_bp_oai21_x1)
     2    0.009    0.427    0.454    6.809 ^ u_bi9/Y (ubm_bp_oai21_x1)
                   0.427    0.001    6.810 ^ u_bi10/A2 (ubm_bn_aoi21_x1)
     2    0.016    0.027    0.318    7.128 v u_bi10/Y (ubm_bn_aoi21_x1)
                   0.027    0.002    7.130 v u_bi11/A2 (ubm_bp_oai21_x1)
     2    0.015    0.507    0.518    7.648 ^ u_bi11/Y (ubm_bp_oai21_x1)
                   0.507    0.001    7.649 ^ u_bi12/A2 (ubm_bn_aoi21_x1)
     2    0.007    0.025    0.329    7.978 v u_bi12/Y (ubm_bn_aoi21_x1)
                   0.025    0.002    7.980 v u_bi13/A2 (ubm_bp_oai21_x1)
     2    0.011    0.462    0.481    8.461 ^ u_bi13/Y (ubm_bp_oai21_x1)
                   0.462    0.000    8.461 ^ u_bi14/A2 (ubm_bn_aoi21_x1)
     2    0.018    0.027    0.325    8.786 v u_bi14/Y (ubm_bn_aoi21_x1)
                   0.027    0.001    8.787 v u_bi15/A2 (ubm_bp_oai21_x1)
     1    0.004    0.355    0.399    9.186 ^ u_bi15/Y (ubm_bp_oai21_x1)
                   0.355    0.000    9.186 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.003    0.035    0.142    9.329 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.035    0.000    9.329 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                     9.329   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.121    3.879   library setup time
                                     3.879   data required time
---------------------------------------------------------------------------------
                                     3.879   data required time
                                    -9.329   data arrival time
---------------------------------------------------------------------------------
                                    -5.449   slack (VIOLATED)
```

BiCMOS wide gate, worst path through u_bwp8/Y (bp_nor8 group propagate): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_pbb8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    88    0.435    0.000    0.000    2.000 v clk (in)
                   0.066    0.033    2.033 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.143    2.176 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.176 ^ u_pck2/CK (ubm_pckbuf_x1)
     9    0.166    0.516    0.456    2.633 v u_pck2/CLKB (ubm_pckbuf_x1)
                   0.516    0.006    2.639 v u_bwp8/CLKB (ubm_bp_nor8_x1)
     1    0.008    0.217    1.386    4.025 ^ u_bwp8/Y (ubm_bp_nor8_x1)
                   0.217    0.000    4.026 ^ u_o_pbb8/A (sg13g2_buf_1)
     1    0.003    0.032    0.119    4.145 ^ u_o_pbb8/X (sg13g2_buf_1)
                   0.032    0.000    4.145 ^ u_f_pbb8/D (sg13g2_dfrbp_1)
                                     4.145   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pbb8/CLK (sg13g2_dfrbp_1)
                           -0.119    3.881   library setup time
                                     3.881   data required time
---------------------------------------------------------------------------------
                                     3.881   data required time
                                    -4.145   data arrival time
---------------------------------------------------------------------------------
                                    -0.265   slack (VIOLATED)
```

BiCMOS slices, worst path through u_bs1/CO (bit 16: the discrete stages, then two ubm_carry4_bi): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

no path reported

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
    88    0.415    0.000    0.000    2.000 v clk (in)
                   0.063    0.032    2.032 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.198    2.230 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.231 ^ u_pck2/CK (ubm_pckbuf_x1)
     9    0.161    1.011    0.872    3.103 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   1.011    0.005    3.108 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.660    3.768 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    3.768 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.007    0.633    0.686    4.454 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.633    0.000    4.454 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.043    0.526    4.981 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.043    0.001    4.981 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.014    0.796    0.800    5.781 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.796    0.001    5.782 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.011    0.044    0.556    6.338 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    6.338 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.013    0.754    0.770    7.108 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.754    0.002    7.110 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.044    0.549    7.659 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    7.660 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.701    0.733    8.393 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.701    0.001    8.395 ^ u_bi8/A2 (ubm_bn_aoi21_x1)
     2    0.014    0.045    0.541    8.936 v u_bi8/Y (ubm_bn_aoi21_x1)
                   0.045    0.001    8.937 v u_bi9/A2 (ubm_bp_oai21_x1)
     2    0.009    0.668    0.710    9.647 ^ u_bi9/Y (ubm_bp_oai21_x1)
                   0.668    0.001    9.648 ^ u_bi10/A2 (ubm_bn_aoi21_x1)
     2    0.015    0.045    0.536   10.184 v u_bi10/Y (ubm_bn_aoi21_x1)
                   0.045    0.002   10.186 v u_bi11/A2 (ubm_bp_oai21_x1)
     2    0.014    0.794    0.798   10.985 ^ u_bi11/Y (ubm_bp_oai21_x1)
                   0.794    0.001   10.985 ^ u_bi12/A2 (ubm_bn_aoi21_x1)
     2    0.006    0.042    0.553   11.538 v u_bi12/Y (ubm_bn_aoi21_x1)
                   0.042    0.002   11.540 v u_bi13/A2 (ubm_bp_oai21_x1)
     2    0.011    0.722    0.748   12.288 ^ u_bi13/Y (ubm_bp_oai21_x1)
                   0.722    0.000   12.288 ^ u_bi14/A2 (ubm_bn_aoi21_x1)
     2    0.018    0.046    0.547   12.835 v u_bi14/Y (ubm_bn_aoi21_x1)
                   0.046    0.001   12.836 v u_bi15/A2 (ubm_bp_oai21_x1)
     1    0.004    0.558    0.635   13.471 ^ u_bi15/Y (ubm_bp_oai21_x1)
                   0.558    0.000   13.471 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.003    0.055    0.243   13.714 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.055    0.000   13.714 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                    13.714   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.207    3.793   library setup time
                                     3.793   data required time
---------------------------------------------------------------------------------
                                     3.793   data required time
                                   -13.714   data arrival time
---------------------------------------------------------------------------------
                                    -9.921   slack (VIOLATED)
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
     5    0.026    0.170    0.385    0.385 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.170    0.000    0.385 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.014    0.176    0.222    0.607 v u_st0/Y (ubm_aoi21_x1)
                   0.176    0.000    0.608 v u_st1/A2 (ubm_oai21_x1)
     2    0.014    0.249    0.279    0.886 ^ u_st1/Y (ubm_oai21_x1)
                   0.249    0.002    0.888 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.020    0.149    0.225    1.113 v u_st2/Y (ubm_aoi21_x2)
                   0.149    0.001    1.114 v u_st3/A2 (ubm_oai21_x2)
     2    0.011    0.142    0.178    1.292 ^ u_st3/Y (ubm_oai21_x2)
                   0.142    0.000    1.292 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.008    0.142    0.182    1.474 v u_st4/Y (ubm_aoi21_x1)
                   0.142    0.001    1.474 v u_st5/A2 (ubm_oai21_x1)
     2    0.017    0.281    0.291    1.765 ^ u_st5/Y (ubm_oai21_x1)
                   0.281    0.001    1.767 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.015    0.136    0.216    1.983 v u_st6/Y (ubm_aoi21_x2)
                   0.136    0.001    1.983 v u_st7/A2 (ubm_oai21_x2)
     2    0.018    0.182    0.207    2.190 ^ u_st7/Y (ubm_oai21_x2)
                   0.182    0.001    2.191 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.010    0.171    0.208    2.399 v u_st8/Y (ubm_aoi21_x1)
                   0.171    0.000    2.400 v u_st9/A2 (ubm_oai21_x1)
     2    0.015    0.268    0.283    2.683 ^ u_st9/Y (ubm_oai21_x1)
                   0.268    0.003    2.686 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.014    0.130    0.207    2.893 v u_st10/Y (ubm_aoi21_x2)
                   0.130    0.000    2.893 v u_st11/A2 (ubm_oai21_x2)
     2    0.010    0.144    0.166    3.059 ^ u_st11/Y (ubm_oai21_x2)
                   0.144    0.002    3.061 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.013    0.185    0.214    3.275 v u_st12/Y (ubm_aoi21_x1)
                   0.185    0.002    3.277 v u_st13/A2 (ubm_oai21_x1)
     2    0.017    0.286    0.306    3.583 ^ u_st13/Y (ubm_oai21_x1)
                   0.286    0.002    3.585 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.017    0.143    0.226    3.811 v u_st14/Y (ubm_aoi21_x2)
                   0.143    0.000    3.811 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.117    0.150    3.961 ^ u_st15/Y (ubm_oai21_x2)
                   0.117    0.000    3.961 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.004    0.043    0.137    4.098 ^ u_o_co16/X (sg13g2_buf_1)
                   0.043    0.000    4.098 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     4.098   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.202    3.798   library setup time
                                     3.798   data required time
---------------------------------------------------------------------------------
                                     3.798   data required time
                                    -4.098   data arrival time
---------------------------------------------------------------------------------
                                    -0.300   slack (VIOLATED)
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
    88    0.415    0.000    0.000    2.000 v clk (in)
                   0.063    0.032    2.032 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.198    2.230 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.231 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.087    0.552    0.554    2.785 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.552    0.002    2.788 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.019    0.308    0.490    3.277 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.308    0.001    3.278 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.011    0.311    0.341    3.618 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.311    0.000    3.619 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.021    0.331    0.394    4.013 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.331    0.001    4.014 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.012    0.342    0.372    4.386 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.342    0.001    4.386 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.013    0.231    0.323    4.709 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.231    0.001    4.710 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.309    0.318    5.028 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.309    0.000    5.028 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.013    0.231    0.313    5.341 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.231    0.001    5.341 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.011    0.318    0.325    5.666 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.318    0.001    5.667 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.016    0.402    0.811    6.478 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.402    0.001    6.479 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.010    0.297    0.752    7.230 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.297    0.001    7.231 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.006    0.060    0.202    7.433 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.060    0.000    7.433 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     7.433   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.209    3.791   library setup time
                                     3.791   data required time
---------------------------------------------------------------------------------
                                     3.791   data required time
                                    -7.433   data arrival time
---------------------------------------------------------------------------------
                                    -3.642   slack (VIOLATED)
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
    88    0.415    0.000    0.000    2.000 v clk (in)
                   0.063    0.032    2.032 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.198    2.230 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.231 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.059    0.313    0.392    2.624 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.313    0.004    2.628 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.005    0.588    1.309    3.936 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.588    0.000    3.937 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.006    0.071    0.264    4.200 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.071    0.000    4.200 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     4.200   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.214    3.786   library setup time
                                     3.786   data required time
---------------------------------------------------------------------------------
                                     3.786   data required time
                                    -4.200   data arrival time
---------------------------------------------------------------------------------
                                    -0.414   slack (VIOLATED)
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
    88    0.415    0.000    0.000    2.000 v clk (in)
                   0.063    0.032    2.032 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.198    2.230 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.231 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.087    0.552    0.554    2.785 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.552    0.002    2.788 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.019    0.308    0.490    3.277 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.308    0.001    3.278 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.011    0.311    0.341    3.618 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.311    0.000    3.619 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.021    0.331    0.394    4.013 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.331    0.001    4.014 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.012    0.342    0.372    4.386 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.342    0.001    4.386 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.013    0.231    0.323    4.709 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.231    0.001    4.710 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.309    0.318    5.028 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.309    0.000    5.028 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.013    0.231    0.313    5.341 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.231    0.001    5.341 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.011    0.318    0.325    5.666 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.318    0.001    5.667 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.016    0.402    0.811    6.478 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.402    0.001    6.479 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.010    0.297    0.752    7.230 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.297    0.001    7.231 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.006    0.060    0.202    7.433 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.060    0.000    7.433 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     7.433   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.209    3.791   library setup time
                                     3.791   data required time
---------------------------------------------------------------------------------
                                     3.791   data required time
                                    -7.433   data arrival time
---------------------------------------------------------------------------------
                                    -3.642   slack (VIOLATED)
```

BiCMOS chain, worst path through u_bi7/Y (bit 8 of the discrete bn/bp stages): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cb16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    88    0.415    0.000    0.000    2.000 v clk (in)
                   0.063    0.032    2.032 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.198    2.230 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.231 ^ u_pck2/CK (ubm_pckbuf_x1)
     9    0.161    1.011    0.872    3.103 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   1.011    0.005    3.108 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.660    3.768 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    3.768 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.007    0.633    0.686    4.454 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.633    0.000    4.454 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.043    0.526    4.981 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.043    0.001    4.981 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.014    0.796    0.800    5.781 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.796    0.001    5.782 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.011    0.044    0.556    6.338 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    6.338 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.013    0.754    0.770    7.108 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.754    0.002    7.110 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.044    0.549    7.659 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    7.660 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.701    0.733    8.393 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.701    0.001    8.395 ^ u_bi8/A2 (ubm_bn_aoi21_x1)
     2    0.014    0.045    0.541    8.936 v u_bi8/Y (ubm_bn_aoi21_x1)
                   0.045    0.001    8.937 v u_bi9/A2 (ubm_bp_oai21_x1)
     2    0.009    0.668    0.710    9.647 ^ u_bi9/Y (ubm_bp_oai21_x1)
                   0.668    0.001    9.648 ^ u_bi10/A2 (ubm_bn_aoi21_x1)
     2    0.015    0.045    0.536   10.184 v u_bi10/Y (ubm_bn_aoi21_x1)
                   0.045    0.002   10.186 v u_bi11/A2 (ubm_bp_oai21_x1)
     2    0.014    0.794    0.798   10.985 ^ u_bi11/Y (ubm_bp_oai21_x1)
                   0.794    0.001   10.985 ^ u_bi12/A2 (ubm_bn_aoi21_x1)
     2    0.006    0.042    0.553   11.538 v u_bi12/Y (ubm_bn_aoi21_x1)
                   0.042    0.002   11.540 v u_bi13/A2 (ubm_bp_oai21_x1)
     2    0.011    0.722    0.748   12.288 ^ u_bi13/Y (ubm_bp_oai21_x1)
                   0.722    0.000   12.288 ^ u_bi14/A2 (ubm_bn_aoi21_x1)
     2    0.018    0.046    0.547   12.835 v u_bi14/Y (ubm_bn_aoi21_x1)
                   0.046    0.001   12.836 v u_bi15/A2 (ubm_bp_oai21_x1)
     1    0.004    0.558    0.635   13.471 ^ u_bi15/Y (ubm_bp_oai21_x1)
                   0.558    0.000   13.471 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.003    0.055    0.243   13.714 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.055    0.000   13.714 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                    13.714   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.207    3.793   library setup time
                                     3.793   data required time
---------------------------------------------------------------------------------
                                     3.793   data required time
                                   -13.714   data arrival time
---------------------------------------------------------------------------------
                                    -9.921   slack (VIOLATED)
```

BiCMOS wide gate, worst path through u_bwp8/Y (bp_nor8 group propagate): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_pbb8 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    88    0.415    0.000    0.000    2.000 v clk (in)
                   0.063    0.032    2.032 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.198    2.230 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.231 ^ u_pck2/CK (ubm_pckbuf_x1)
     9    0.162    0.832    0.750    2.981 v u_pck2/CLKB (ubm_pckbuf_x1)
                   0.832    0.006    2.987 v u_bwp8/CLKB (ubm_bp_nor8_x1)
     1    0.007    0.348    2.277    5.264 ^ u_bwp8/Y (ubm_bp_nor8_x1)
                   0.348    0.000    5.264 ^ u_o_pbb8/A (sg13g2_buf_1)
     1    0.003    0.050    0.204    5.469 ^ u_o_pbb8/X (sg13g2_buf_1)
                   0.050    0.000    5.469 ^ u_f_pbb8/D (sg13g2_dfrbp_1)
                                     5.469   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pbb8/CLK (sg13g2_dfrbp_1)
                           -0.205    3.795   library setup time
                                     3.795   data required time
---------------------------------------------------------------------------------
                                     3.795   data required time
                                    -5.469   data arrival time
---------------------------------------------------------------------------------
                                    -1.674   slack (VIOLATED)
```

BiCMOS slices, worst path through u_bs1/CO (bit 16: the discrete stages, then two ubm_carry4_bi): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

no path reported
