# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0.0/0.0 ns (spec/ubmanch.toml [sdc]), parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl, spec [block] wire_rc, one set for both corners).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -5.547 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cb16 (rising edge-triggered flip-flop clocked by clk) | -5.547 | 9.424 | 8 |
| slow | -10.152 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cb16 (rising edge-triggered flip-flop clocked by clk) | -10.152 | 13.940 | 8 |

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
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.000    2.172 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.195    0.794    0.607    2.779 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.794    0.003    2.782 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.015    0.027    0.405    3.187 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.027    0.001    3.187 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.010    0.443    0.461    3.648 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.443    0.001    3.649 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.026    0.319    3.968 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    3.968 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.012    0.475    0.485    4.454 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.475    0.002    4.456 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.025    0.324    4.780 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.025    0.000    4.780 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.008    0.414    0.437    5.217 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.414    0.001    5.218 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.026    0.315    5.533 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    5.534 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.011    0.459    0.472    6.006 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.459    0.001    6.008 ^ u_bs0/CI (ubm_carry4_bi)
     2    0.019    0.574    1.704    7.712 ^ u_bs0/CO (ubm_carry4_bi)
                   0.574    0.001    7.712 ^ u_bs1/CI (ubm_carry4_bi)
     1    0.005    0.360    1.561    9.273 ^ u_bs1/CO (ubm_carry4_bi)
                   0.360    0.000    9.274 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.005    0.043    0.150    9.424 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.043    0.000    9.424 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                     9.424   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.123    3.877   library setup time
                                     3.877   data required time
---------------------------------------------------------------------------------
                                     3.877   data required time
                                    -9.424   data arrival time
---------------------------------------------------------------------------------
                                    -5.547   slack (VIOLATED)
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
     5    0.027    0.116    0.247    0.247 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.116    0.005    0.252 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.015    0.115    0.143    0.394 v u_st0/Y (ubm_aoi21_x1)
                   0.115    0.001    0.395 v u_st1/A2 (ubm_oai21_x1)
     2    0.014    0.165    0.176    0.571 ^ u_st1/Y (ubm_oai21_x1)
                   0.165    0.000    0.571 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.017    0.086    0.132    0.703 v u_st2/Y (ubm_aoi21_x2)
                   0.086    0.001    0.704 v u_st3/A2 (ubm_oai21_x2)
     2    0.020    0.126    0.136    0.840 ^ u_st3/Y (ubm_oai21_x2)
                   0.126    0.002    0.842 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.016    0.127    0.154    0.996 v u_st4/Y (ubm_aoi21_x1)
                   0.127    0.004    1.000 v u_st5/A2 (ubm_oai21_x1)
     2    0.011    0.143    0.160    1.160 ^ u_st5/Y (ubm_oai21_x1)
                   0.143    0.000    1.160 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.020    0.090    0.131    1.291 v u_st6/Y (ubm_aoi21_x2)
                   0.090    0.001    1.292 v u_st7/A2 (ubm_oai21_x2)
     2    0.011    0.098    0.112    1.404 ^ u_st7/Y (ubm_oai21_x2)
                   0.098    0.001    1.405 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.017    0.146    0.151    1.556 v u_st8/Y (ubm_aoi21_x1)
                   0.146    0.001    1.556 v u_st9/A2 (ubm_oai21_x1)
     2    0.018    0.196    0.208    1.764 ^ u_st9/Y (ubm_oai21_x1)
                   0.196    0.001    1.765 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.016    0.090    0.140    1.905 v u_st10/Y (ubm_aoi21_x2)
                   0.090    0.001    1.906 v u_st11/A2 (ubm_oai21_x2)
     2    0.009    0.091    0.106    2.011 ^ u_st11/Y (ubm_oai21_x2)
                   0.091    0.001    2.012 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.013    0.114    0.127    2.139 v u_st12/Y (ubm_aoi21_x1)
                   0.114    0.004    2.142 v u_st13/A2 (ubm_oai21_x1)
     2    0.020    0.206    0.208    2.351 ^ u_st13/Y (ubm_oai21_x1)
                   0.206    0.002    2.352 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.018    0.097    0.149    2.501 v u_st14/Y (ubm_aoi21_x2)
                   0.097    0.001    2.502 v u_st15/A2 (ubm_oai21_x2)
     1    0.005    0.076    0.094    2.597 ^ u_st15/Y (ubm_oai21_x2)
                   0.076    0.000    2.597 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.003    0.026    0.081    2.678 ^ u_o_co16/X (sg13g2_buf_1)
                   0.026    0.000    2.678 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     2.678   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.118    3.882   library setup time
                                     3.882   data required time
---------------------------------------------------------------------------------
                                     3.882   data required time
                                    -2.678   data arrival time
---------------------------------------------------------------------------------
                                     1.204   slack (MET)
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
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.172 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.074    0.306    0.305    2.477 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.307    0.009    2.486 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.011    0.121    0.221    2.708 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.121    0.000    2.708 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.009    0.179    0.176    2.884 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.179    0.000    2.884 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.115    0.163    3.047 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.115    0.000    3.047 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.012    0.210    0.198    3.246 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.210    0.000    3.246 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.112    0.168    3.414 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.112    0.000    3.414 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.181    0.174    3.588 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.181    0.000    3.589 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.175    3.763 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.764 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.222    0.212    3.976 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.222    0.001    3.977 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.011    0.197    0.457    4.434 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.197    0.001    4.434 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.013    0.217    0.466    4.900 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.217    0.001    4.901 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.005    0.038    0.124    5.025 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.038    0.000    5.026 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.026   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.121    3.879   library setup time
                                     3.879   data required time
---------------------------------------------------------------------------------
                                     3.879   data required time
                                    -5.026   data arrival time
---------------------------------------------------------------------------------
                                    -1.147   slack (VIOLATED)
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
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.172 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.065    0.206    0.254    2.426 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.206    0.004    2.430 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.006    0.409    0.833    3.263 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.409    0.000    3.263 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.004    0.042    0.154    3.417 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.042    0.001    3.418 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     3.418   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.123    3.877   library setup time
                                     3.877   data required time
---------------------------------------------------------------------------------
                                     3.877   data required time
                                    -3.418   data arrival time
---------------------------------------------------------------------------------
                                     0.460   slack (MET)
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
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.001    2.172 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.074    0.306    0.305    2.477 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.307    0.009    2.486 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.011    0.121    0.221    2.708 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.121    0.000    2.708 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.009    0.179    0.176    2.884 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.179    0.000    2.884 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.115    0.163    3.047 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.115    0.000    3.047 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.012    0.210    0.198    3.246 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.210    0.000    3.246 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.112    0.168    3.414 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.112    0.000    3.414 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.181    0.174    3.588 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.181    0.000    3.589 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.130    0.175    3.763 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.130    0.000    3.764 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.222    0.212    3.976 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.222    0.001    3.977 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.011    0.197    0.457    4.434 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.197    0.001    4.434 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.013    0.217    0.466    4.900 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.217    0.001    4.901 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.005    0.038    0.124    5.025 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.038    0.000    5.026 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     5.026   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.121    3.879   library setup time
                                     3.879   data required time
---------------------------------------------------------------------------------
                                     3.879   data required time
                                    -5.026   data arrival time
---------------------------------------------------------------------------------
                                    -1.147   slack (VIOLATED)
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
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.000    2.172 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.195    0.794    0.607    2.779 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.794    0.003    2.782 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.015    0.027    0.405    3.187 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.027    0.001    3.187 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.010    0.443    0.461    3.648 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.443    0.001    3.649 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.026    0.319    3.968 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    3.968 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.012    0.475    0.485    4.454 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.475    0.002    4.456 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.025    0.324    4.780 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.025    0.000    4.780 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.008    0.414    0.437    5.217 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.414    0.001    5.218 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.026    0.315    5.533 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    5.534 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.011    0.459    0.472    6.006 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.459    0.001    6.008 ^ u_bs0/CI (ubm_carry4_bi)
     2    0.019    0.574    1.704    7.712 ^ u_bs0/CO (ubm_carry4_bi)
                   0.574    0.001    7.712 ^ u_bs1/CI (ubm_carry4_bi)
     1    0.005    0.360    1.561    9.273 ^ u_bs1/CO (ubm_carry4_bi)
                   0.360    0.000    9.274 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.005    0.043    0.150    9.424 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.043    0.000    9.424 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                     9.424   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.123    3.877   library setup time
                                     3.877   data required time
---------------------------------------------------------------------------------
                                     3.877   data required time
                                    -9.424   data arrival time
---------------------------------------------------------------------------------
                                    -5.547   slack (VIOLATED)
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
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.000    2.172 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.222    0.692    0.538    2.710 v u_pck2/CLKB (ubm_pckbuf_x1)
                   0.704    0.074    2.783 v u_bwp8/CLKB (ubm_bp_nor8_x1)
     1    0.005    0.205    1.404    4.188 ^ u_bwp8/Y (ubm_bp_nor8_x1)
                   0.205    0.000    4.188 ^ u_o_pbb8/A (sg13g2_buf_1)
     1    0.005    0.035    0.121    4.308 ^ u_o_pbb8/X (sg13g2_buf_1)
                   0.035    0.000    4.309 ^ u_f_pbb8/D (sg13g2_dfrbp_1)
                                     4.309   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pbb8/CLK (sg13g2_dfrbp_1)
                           -0.121    3.879   library setup time
                                     3.879   data required time
---------------------------------------------------------------------------------
                                     3.879   data required time
                                    -4.309   data arrival time
---------------------------------------------------------------------------------
                                    -0.429   slack (VIOLATED)
```

BiCMOS slices, worst path through u_bs1/CO (bit 16: the discrete stages, then two ubm_carry4_bi): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cb16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: typ

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    82    0.413    0.000    0.000    2.000 v clk (in)
                   0.062    0.031    2.031 v u_ckinv/A (sg13g2_inv_1)
     3    0.035    0.148    0.140    2.171 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.148    0.000    2.172 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.195    0.794    0.607    2.779 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   0.794    0.003    2.782 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.015    0.027    0.405    3.187 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.027    0.001    3.187 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.010    0.443    0.461    3.648 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.443    0.001    3.649 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.026    0.319    3.968 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.026    0.000    3.968 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.012    0.475    0.485    4.454 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.475    0.002    4.456 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.025    0.324    4.780 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.025    0.000    4.780 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.008    0.414    0.437    5.217 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.414    0.001    5.218 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.013    0.026    0.315    5.533 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.026    0.001    5.534 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.011    0.459    0.472    6.006 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.459    0.001    6.008 ^ u_bs0/CI (ubm_carry4_bi)
     2    0.019    0.574    1.704    7.712 ^ u_bs0/CO (ubm_carry4_bi)
                   0.574    0.001    7.712 ^ u_bs1/CI (ubm_carry4_bi)
     1    0.005    0.360    1.561    9.273 ^ u_bs1/CO (ubm_carry4_bi)
                   0.360    0.000    9.274 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.005    0.043    0.150    9.424 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.043    0.000    9.424 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                     9.424   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.123    3.877   library setup time
                                     3.877   data required time
---------------------------------------------------------------------------------
                                     3.877   data required time
                                    -9.424   data arrival time
---------------------------------------------------------------------------------
                                    -5.547   slack (VIOLATED)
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
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.000    2.226 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.192    1.208    0.967    3.194 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   1.208    0.003    3.196 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.015    0.045    0.704    3.900 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.045    0.001    3.901 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.009    0.690    0.719    4.620 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.690    0.001    4.621 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.044    0.537    5.158 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    5.158 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.012    0.739    0.754    5.912 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.739    0.002    5.914 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.043    0.545    6.458 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.043    0.000    6.459 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.007    0.644    0.687    7.145 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.644    0.001    7.146 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.530    7.677 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.044    0.001    7.678 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.712    0.735    8.412 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.712    0.001    8.414 ^ u_bs0/CI (ubm_carry4_bi)
     2    0.019    0.890    2.731   11.144 ^ u_bs0/CO (ubm_carry4_bi)
                   0.890    0.001   11.145 ^ u_bs1/CI (ubm_carry4_bi)
     1    0.005    0.560    2.540   13.685 ^ u_bs1/CO (ubm_carry4_bi)
                   0.560    0.000   13.685 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.005    0.067    0.254   13.940 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.067    0.000   13.940 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                    13.940   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.212    3.788   library setup time
                                     3.788   data required time
---------------------------------------------------------------------------------
                                     3.788   data required time
                                   -13.940   data arrival time
---------------------------------------------------------------------------------
                                   -10.152   slack (VIOLATED)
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
     5    0.026    0.174    0.385    0.385 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.175    0.005    0.390 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.014    0.182    0.228    0.618 v u_st0/Y (ubm_aoi21_x1)
                   0.182    0.001    0.619 v u_st1/A2 (ubm_oai21_x1)
     2    0.014    0.249    0.277    0.896 ^ u_st1/Y (ubm_oai21_x1)
                   0.249    0.000    0.896 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.016    0.135    0.209    1.105 v u_st2/Y (ubm_aoi21_x2)
                   0.135    0.001    1.106 v u_st3/A2 (ubm_oai21_x2)
     2    0.020    0.193    0.214    1.320 ^ u_st3/Y (ubm_oai21_x2)
                   0.193    0.002    1.322 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.016    0.202    0.252    1.574 v u_st4/Y (ubm_aoi21_x1)
                   0.202    0.003    1.578 v u_st5/A2 (ubm_oai21_x1)
     2    0.010    0.215    0.253    1.830 ^ u_st5/Y (ubm_oai21_x1)
                   0.215    0.000    1.831 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.019    0.142    0.208    2.039 v u_st6/Y (ubm_aoi21_x2)
                   0.142    0.001    2.040 v u_st7/A2 (ubm_oai21_x2)
     2    0.011    0.149    0.177    2.217 ^ u_st7/Y (ubm_oai21_x2)
                   0.149    0.001    2.217 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.017    0.230    0.244    2.462 v u_st8/Y (ubm_aoi21_x1)
                   0.230    0.001    2.462 v u_st9/A2 (ubm_oai21_x1)
     2    0.017    0.296    0.327    2.790 ^ u_st9/Y (ubm_oai21_x1)
                   0.296    0.001    2.791 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.015    0.140    0.224    3.015 v u_st10/Y (ubm_aoi21_x2)
                   0.140    0.001    3.015 v u_st11/A2 (ubm_oai21_x2)
     2    0.009    0.138    0.166    3.182 ^ u_st11/Y (ubm_oai21_x2)
                   0.138    0.001    3.182 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.012    0.180    0.206    3.388 v u_st12/Y (ubm_aoi21_x1)
                   0.180    0.004    3.391 v u_st13/A2 (ubm_oai21_x1)
     2    0.019    0.311    0.327    3.718 ^ u_st13/Y (ubm_oai21_x1)
                   0.311    0.002    3.720 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.018    0.150    0.239    3.959 v u_st14/Y (ubm_aoi21_x2)
                   0.150    0.001    3.960 v u_st15/A2 (ubm_oai21_x2)
     1    0.004    0.115    0.149    4.109 ^ u_st15/Y (ubm_oai21_x2)
                   0.115    0.000    4.109 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.003    0.039    0.133    4.242 ^ u_o_co16/X (sg13g2_buf_1)
                   0.039    0.000    4.242 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     4.242   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.201    3.799   library setup time
                                     3.799   data required time
---------------------------------------------------------------------------------
                                     3.799   data required time
                                    -4.242   data arrival time
---------------------------------------------------------------------------------
                                    -0.443   slack (VIOLATED)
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
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.227 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.072    0.465    0.484    2.710 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.466    0.009    2.719 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.011    0.192    0.368    3.087 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.192    0.000    3.088 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.009    0.273    0.278    3.366 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.273    0.000    3.366 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.184    0.265    3.632 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.184    0.000    3.632 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.012    0.320    0.314    3.946 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.320    0.000    3.947 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.177    0.275    4.222 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.177    0.000    4.222 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.276    0.276    4.499 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.276    0.000    4.499 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.207    0.284    4.783 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.207    0.000    4.784 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.340    0.337    5.121 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.340    0.001    5.121 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.011    0.302    0.740    5.862 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.302    0.001    5.862 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.012    0.333    0.753    6.615 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.333    0.001    6.616 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.005    0.058    0.209    6.825 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.058    0.000    6.826 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.826   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.208    3.792   library setup time
                                     3.792   data required time
---------------------------------------------------------------------------------
                                     3.792   data required time
                                    -6.826   data arrival time
---------------------------------------------------------------------------------
                                    -3.034   slack (VIOLATED)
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
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.227 ^ u_pck1/CK (ubm_pckbuf_x1)
     3    0.064    0.336    0.409    2.636 v u_pck1/CLKB (ubm_pckbuf_x1)
                   0.336    0.004    2.639 v u_wp8/CLKB (ubm_dp_nor8_x1)
     1    0.005    0.603    1.327    3.966 ^ u_wp8/Y (ubm_dp_nor8_x1)
                   0.603    0.000    3.967 ^ u_o_pb8/A (sg13g2_buf_1)
     1    0.004    0.064    0.258    4.225 ^ u_o_pb8/X (sg13g2_buf_1)
                   0.064    0.001    4.225 ^ u_f_pb8/D (sg13g2_dfrbp_1)
                                     4.225   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)
                           -0.211    3.789   library setup time
                                     3.789   data required time
---------------------------------------------------------------------------------
                                     3.789   data required time
                                    -4.225   data arrival time
---------------------------------------------------------------------------------
                                    -0.436   slack (VIOLATED)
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
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.001    2.227 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.072    0.465    0.484    2.710 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.466    0.009    2.719 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.011    0.192    0.368    3.087 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.192    0.000    3.088 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.009    0.273    0.278    3.366 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.273    0.000    3.366 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.184    0.265    3.632 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.184    0.000    3.632 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.012    0.320    0.314    3.946 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.320    0.000    3.947 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.177    0.275    4.222 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.177    0.000    4.222 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.276    0.276    4.499 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.276    0.000    4.499 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.207    0.284    4.783 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.207    0.000    4.784 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.013    0.340    0.337    5.121 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.340    0.001    5.121 ^ u_ds0/CI (ubm_carry4_dyn)
     2    0.011    0.302    0.740    5.862 ^ u_ds0/CO (ubm_carry4_dyn)
                   0.302    0.001    5.862 ^ u_ds1/CI (ubm_carry4_dyn)
     1    0.012    0.333    0.753    6.615 ^ u_ds1/CO (ubm_carry4_dyn)
                   0.333    0.001    6.616 ^ u_o_cd16/A (sg13g2_buf_1)
     1    0.005    0.058    0.209    6.825 ^ u_o_cd16/X (sg13g2_buf_1)
                   0.058    0.000    6.826 ^ u_f_cd16/D (sg13g2_dfrbp_1)
                                     6.826   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd16/CLK (sg13g2_dfrbp_1)
                           -0.208    3.792   library setup time
                                     3.792   data required time
---------------------------------------------------------------------------------
                                     3.792   data required time
                                    -6.826   data arrival time
---------------------------------------------------------------------------------
                                    -3.034   slack (VIOLATED)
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
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.000    2.226 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.192    1.208    0.967    3.194 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   1.208    0.003    3.196 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.015    0.045    0.704    3.900 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.045    0.001    3.901 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.009    0.690    0.719    4.620 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.690    0.001    4.621 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.044    0.537    5.158 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    5.158 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.012    0.739    0.754    5.912 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.739    0.002    5.914 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.043    0.545    6.458 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.043    0.000    6.459 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.007    0.644    0.687    7.145 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.644    0.001    7.146 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.530    7.677 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.044    0.001    7.678 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.712    0.735    8.412 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.712    0.001    8.414 ^ u_bs0/CI (ubm_carry4_bi)
     2    0.019    0.890    2.731   11.144 ^ u_bs0/CO (ubm_carry4_bi)
                   0.890    0.001   11.145 ^ u_bs1/CI (ubm_carry4_bi)
     1    0.005    0.560    2.540   13.685 ^ u_bs1/CO (ubm_carry4_bi)
                   0.560    0.000   13.685 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.005    0.067    0.254   13.940 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.067    0.000   13.940 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                    13.940   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.212    3.788   library setup time
                                     3.788   data required time
---------------------------------------------------------------------------------
                                     3.788   data required time
                                   -13.940   data arrival time
---------------------------------------------------------------------------------
                                   -10.152   slack (VIOLATED)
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
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.000    2.226 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.218    1.121    0.916    3.142 v u_pck2/CLKB (ubm_pckbuf_x1)
                   1.128    0.073    3.215 v u_bwp8/CLKB (ubm_bp_nor8_x1)
     1    0.005    0.332    2.314    5.529 ^ u_bwp8/Y (ubm_bp_nor8_x1)
                   0.332    0.000    5.529 ^ u_o_pbb8/A (sg13g2_buf_1)
     1    0.005    0.055    0.207    5.736 ^ u_o_pbb8/X (sg13g2_buf_1)
                   0.055    0.000    5.736 ^ u_f_pbb8/D (sg13g2_dfrbp_1)
                                     5.736   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_pbb8/CLK (sg13g2_dfrbp_1)
                           -0.207    3.793   library setup time
                                     3.793   data required time
---------------------------------------------------------------------------------
                                     3.793   data required time
                                    -5.736   data arrival time
---------------------------------------------------------------------------------
                                    -1.943   slack (VIOLATED)
```

BiCMOS slices, worst path through u_bs1/CO (bit 16: the discrete stages, then two ubm_carry4_bi): the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

```
Startpoint: clk (clock source 'clk')
Endpoint: u_f_cb16 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    2.000    2.000   clock clk (fall edge)
    82    0.395    0.000    0.000    2.000 v clk (in)
                   0.059    0.029    2.029 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.220    0.197    2.226 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.220    0.000    2.226 ^ u_pck2/CK (ubm_pckbuf_x1)
     7    0.192    1.208    0.967    3.194 ^ u_pck2/CLK (ubm_pckbuf_x1)
                   1.208    0.003    3.196 ^ u_bi0/CLK (ubm_bn_aoi21_x1)
     2    0.015    0.045    0.704    3.900 v u_bi0/Y (ubm_bn_aoi21_x1)
                   0.045    0.001    3.901 v u_bi1/A2 (ubm_bp_oai21_x1)
     2    0.009    0.690    0.719    4.620 ^ u_bi1/Y (ubm_bp_oai21_x1)
                   0.690    0.001    4.621 ^ u_bi2/A2 (ubm_bn_aoi21_x1)
     2    0.010    0.044    0.537    5.158 v u_bi2/Y (ubm_bn_aoi21_x1)
                   0.044    0.000    5.158 v u_bi3/A2 (ubm_bp_oai21_x1)
     2    0.012    0.739    0.754    5.912 ^ u_bi3/Y (ubm_bp_oai21_x1)
                   0.739    0.002    5.914 ^ u_bi4/A2 (ubm_bn_aoi21_x1)
     2    0.009    0.043    0.545    6.458 v u_bi4/Y (ubm_bn_aoi21_x1)
                   0.043    0.000    6.459 v u_bi5/A2 (ubm_bp_oai21_x1)
     2    0.007    0.644    0.687    7.145 ^ u_bi5/Y (ubm_bp_oai21_x1)
                   0.644    0.001    7.146 ^ u_bi6/A2 (ubm_bn_aoi21_x1)
     2    0.012    0.044    0.530    7.677 v u_bi6/Y (ubm_bn_aoi21_x1)
                   0.044    0.001    7.678 v u_bi7/A2 (ubm_bp_oai21_x1)
     2    0.010    0.712    0.735    8.412 ^ u_bi7/Y (ubm_bp_oai21_x1)
                   0.712    0.001    8.414 ^ u_bs0/CI (ubm_carry4_bi)
     2    0.019    0.890    2.731   11.144 ^ u_bs0/CO (ubm_carry4_bi)
                   0.890    0.001   11.145 ^ u_bs1/CI (ubm_carry4_bi)
     1    0.005    0.560    2.540   13.685 ^ u_bs1/CO (ubm_carry4_bi)
                   0.560    0.000   13.685 ^ u_o_cb16/A (sg13g2_buf_1)
     1    0.005    0.067    0.254   13.940 ^ u_o_cb16/X (sg13g2_buf_1)
                   0.067    0.000   13.940 ^ u_f_cb16/D (sg13g2_dfrbp_1)
                                    13.940   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cb16/CLK (sg13g2_dfrbp_1)
                           -0.212    3.788   library setup time
                                     3.788   data required time
---------------------------------------------------------------------------------
                                     3.788   data required time
                                   -13.940   data arrival time
---------------------------------------------------------------------------------
                                   -10.152   slack (VIOLATED)
```
