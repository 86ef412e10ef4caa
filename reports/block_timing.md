# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0, parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

**Not timed: these masters of ours have no Liberty cell yet.** They are in the block but not in views/ubmanch_typ.lib / views/ubmanch_slow.lib, so OpenSTA sees them as black boxes (LEF only, no arcs): `ubm_bn_aoi21_x1`, `ubm_bp_oai21_x1`, `ubm_carry4_dyn`. Arcs from the input flops stop at them, so the output flops behind them get no timed path. Those parts are checked functionally only: precharge while clk is high, evaluate while clk is low, capture by the output flops on the rising edge (ubmanch/block.py testbench).

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -0.203 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd8 (rising edge-triggered flip-flop clocked by clk) | -0.203 | 4.083 | 8 |
| slow | -1.485 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd8 (rising edge-triggered flip-flop clocked by clk) | -1.485 | 5.280 | 8 |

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
    86    0.430    0.000    0.000    2.000 v clk (in)
                   0.094    0.047    2.047 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.147    0.156    2.202 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.147    0.001    2.203 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.056    0.235    0.262    2.465 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.236    0.007    2.472 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.102    0.190    2.662 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.102    0.000    2.663 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.214    0.199    2.862 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.214    0.000    2.862 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.016    0.155    0.207    3.068 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.155    0.001    3.069 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.171    0.178    3.248 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.171    0.001    3.248 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.141    0.184    3.433 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.141    0.001    3.433 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.179    0.182    3.615 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.179    0.000    3.616 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.123    0.172    3.788 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.123    0.000    3.788 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.009    0.180    0.178    3.967 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.180    0.001    3.967 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.005    0.034    0.115    4.083 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.034    0.000    4.083 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     4.083   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.120    3.880   library setup time
                                     3.880   data required time
---------------------------------------------------------------------------------
                                     3.880   data required time
                                    -4.083   data arrival time
---------------------------------------------------------------------------------
                                    -0.203   slack (VIOLATED)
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
     5    0.028    0.117    0.250    0.250 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.117    0.002    0.252 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.010    0.093    0.124    0.376 v u_st0/Y (ubm_aoi21_x1)
                   0.093    0.000    0.376 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.171    0.176    0.553 ^ u_st1/Y (ubm_oai21_x1)
                   0.171    0.000    0.553 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.013    0.080    0.124    0.677 v u_st2/Y (ubm_aoi21_x2)
                   0.080    0.004    0.680 v u_st3/A2 (ubm_oai21_x2)
     2    0.015    0.106    0.118    0.799 ^ u_st3/Y (ubm_oai21_x2)
                   0.106    0.001    0.799 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.012    0.102    0.129    0.929 v u_st4/Y (ubm_aoi21_x1)
                   0.102    0.000    0.929 v u_st5/A2 (ubm_oai21_x1)
     2    0.021    0.214    0.212    1.141 ^ u_st5/Y (ubm_oai21_x1)
                   0.214    0.001    1.142 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.016    0.093    0.145    1.287 v u_st6/Y (ubm_aoi21_x2)
                   0.093    0.001    1.288 v u_st7/A2 (ubm_oai21_x2)
     2    0.012    0.096    0.114    1.402 ^ u_st7/Y (ubm_oai21_x2)
                   0.096    0.001    1.402 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.011    0.098    0.123    1.525 v u_st8/Y (ubm_aoi21_x1)
                   0.098    0.000    1.525 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.179    0.182    1.708 ^ u_st9/Y (ubm_oai21_x1)
                   0.179    0.003    1.710 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.015    0.084    0.131    1.842 v u_st10/Y (ubm_aoi21_x2)
                   0.084    0.000    1.842 v u_st11/A2 (ubm_oai21_x2)
     2    0.012    0.095    0.110    1.952 ^ u_st11/Y (ubm_oai21_x2)
                   0.095    0.001    1.953 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.014    0.112    0.135    2.089 v u_st12/Y (ubm_aoi21_x1)
                   0.112    0.001    2.089 v u_st13/A2 (ubm_oai21_x1)
     2    0.021    0.214    0.213    2.303 ^ u_st13/Y (ubm_oai21_x1)
                   0.214    0.004    2.306 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.016    0.093    0.145    2.451 v u_st14/Y (ubm_aoi21_x2)
                   0.093    0.002    2.453 v u_st15/A2 (ubm_oai21_x2)
     1    0.006    0.077    0.098    2.551 ^ u_st15/Y (ubm_oai21_x2)
                   0.077    0.000    2.551 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.007    0.040    0.093    2.644 ^ u_o_co16/X (sg13g2_buf_1)
                   0.040    0.000    2.644 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     2.644   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.122    3.878   library setup time
                                     3.878   data required time
---------------------------------------------------------------------------------
                                     3.878   data required time
                                    -2.644   data arrival time
---------------------------------------------------------------------------------
                                     1.234   slack (MET)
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
    86    0.430    0.000    0.000    2.000 v clk (in)
                   0.094    0.047    2.047 v u_ckinv/A (sg13g2_inv_1)
     3    0.034    0.147    0.156    2.202 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.147    0.001    2.203 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.056    0.235    0.262    2.465 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.236    0.007    2.472 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.102    0.190    2.662 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.102    0.000    2.663 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.214    0.199    2.862 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.214    0.000    2.862 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.016    0.155    0.207    3.068 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.155    0.001    3.069 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.171    0.178    3.248 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.171    0.001    3.248 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.141    0.184    3.433 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.141    0.001    3.433 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.179    0.182    3.615 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.179    0.000    3.616 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.123    0.172    3.788 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.123    0.000    3.788 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.009    0.180    0.178    3.967 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.180    0.001    3.967 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.005    0.034    0.115    4.083 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.034    0.000    4.083 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     4.083   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.120    3.880   library setup time
                                     3.880   data required time
---------------------------------------------------------------------------------
                                     3.880   data required time
                                    -4.083   data arrival time
---------------------------------------------------------------------------------
                                    -0.203   slack (VIOLATED)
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
    86    0.410    0.000    0.000    2.000 v clk (in)
                   0.090    0.045    2.045 v u_ckinv/A (sg13g2_inv_1)
     3    0.033    0.214    0.210    2.254 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.214    0.001    2.255 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.056    0.360    0.414    2.669 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.361    0.007    2.676 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.162    0.318    2.994 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.162    0.000    2.994 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.327    0.314    3.308 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.327    0.000    3.308 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.015    0.248    0.339    3.648 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.248    0.001    3.648 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.261    0.284    3.932 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.261    0.001    3.933 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.226    0.301    4.233 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.226    0.001    4.234 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.273    0.289    4.523 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.273    0.000    4.524 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.011    0.196    0.281    4.805 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.196    0.000    4.805 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.009    0.275    0.284    5.089 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.275    0.001    5.090 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.004    0.052    0.190    5.279 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.052    0.000    5.280 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     5.280   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.206    3.794   library setup time
                                     3.794   data required time
---------------------------------------------------------------------------------
                                     3.794   data required time
                                    -5.280   data arrival time
---------------------------------------------------------------------------------
                                    -1.485   slack (VIOLATED)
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
     5    0.027    0.179    0.389    0.389 ^ u_fp0/Q (sg13g2_dfrbp_1)
                   0.179    0.002    0.391 ^ u_st0/A1 (ubm_aoi21_x1)
     2    0.010    0.147    0.199    0.590 v u_st0/Y (ubm_aoi21_x1)
                   0.147    0.000    0.590 v u_st1/A2 (ubm_oai21_x1)
     2    0.015    0.256    0.275    0.865 ^ u_st1/Y (ubm_oai21_x1)
                   0.256    0.000    0.866 ^ u_st2/A2 (ubm_aoi21_x2)
     2    0.012    0.125    0.197    1.062 v u_st2/Y (ubm_aoi21_x2)
                   0.125    0.003    1.066 v u_st3/A2 (ubm_oai21_x2)
     2    0.014    0.161    0.185    1.251 ^ u_st3/Y (ubm_oai21_x2)
                   0.161    0.001    1.252 ^ u_st4/A2 (ubm_aoi21_x1)
     2    0.011    0.161    0.209    1.461 v u_st4/Y (ubm_aoi21_x1)
                   0.161    0.000    1.461 v u_st5/A2 (ubm_oai21_x1)
     2    0.020    0.325    0.332    1.793 ^ u_st5/Y (ubm_oai21_x1)
                   0.325    0.001    1.794 ^ u_st6/A2 (ubm_aoi21_x2)
     2    0.015    0.144    0.234    2.028 v u_st6/Y (ubm_aoi21_x2)
                   0.144    0.000    2.029 v u_st7/A2 (ubm_oai21_x2)
     2    0.011    0.145    0.179    2.207 ^ u_st7/Y (ubm_oai21_x2)
                   0.145    0.001    2.208 ^ u_st8/A2 (ubm_aoi21_x1)
     2    0.010    0.155    0.197    2.405 v u_st8/Y (ubm_aoi21_x1)
                   0.155    0.000    2.406 v u_st9/A2 (ubm_oai21_x1)
     2    0.016    0.269    0.285    2.691 ^ u_st9/Y (ubm_oai21_x1)
                   0.269    0.002    2.694 ^ u_st10/A2 (ubm_aoi21_x2)
     2    0.014    0.132    0.209    2.902 v u_st10/Y (ubm_aoi21_x2)
                   0.132    0.000    2.903 v u_st11/A2 (ubm_oai21_x2)
     2    0.011    0.144    0.173    3.076 ^ u_st11/Y (ubm_oai21_x2)
                   0.144    0.001    3.077 ^ u_st12/A2 (ubm_aoi21_x1)
     2    0.014    0.178    0.219    3.296 v u_st12/Y (ubm_aoi21_x1)
                   0.178    0.000    3.297 v u_st13/A2 (ubm_oai21_x1)
     2    0.020    0.323    0.336    3.632 ^ u_st13/Y (ubm_oai21_x1)
                   0.323    0.004    3.636 ^ u_st14/A2 (ubm_aoi21_x2)
     2    0.015    0.144    0.233    3.869 v u_st14/Y (ubm_aoi21_x2)
                   0.144    0.002    3.871 v u_st15/A2 (ubm_oai21_x2)
     1    0.006    0.116    0.154    4.025 ^ u_st15/Y (ubm_oai21_x2)
                   0.116    0.000    4.026 ^ u_o_co16/A (sg13g2_buf_1)
     1    0.007    0.061    0.150    4.176 ^ u_o_co16/X (sg13g2_buf_1)
                   0.061    0.000    4.176 ^ u_f_co16/D (sg13g2_dfrbp_1)
                                     4.176   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_co16/CLK (sg13g2_dfrbp_1)
                           -0.209    3.791   library setup time
                                     3.791   data required time
---------------------------------------------------------------------------------
                                     3.791   data required time
                                    -4.176   data arrival time
---------------------------------------------------------------------------------
                                    -0.386   slack (VIOLATED)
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
    86    0.410    0.000    0.000    2.000 v clk (in)
                   0.090    0.045    2.045 v u_ckinv/A (sg13g2_inv_1)
     3    0.033    0.214    0.210    2.254 ^ u_ckinv/Y (sg13g2_inv_1)
                   0.214    0.001    2.255 ^ u_pck0/CK (ubm_pckbuf_x1)
     6    0.056    0.360    0.414    2.669 ^ u_pck0/CLK (ubm_pckbuf_x1)
                   0.361    0.007    2.676 ^ u_dy0/CLK (ubm_dn_aoi21_x1)
     2    0.009    0.162    0.318    2.994 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.162    0.000    2.994 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.327    0.314    3.308 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.327    0.000    3.308 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.015    0.248    0.339    3.648 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.248    0.001    3.648 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.008    0.261    0.284    3.932 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.261    0.001    3.933 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.014    0.226    0.301    4.233 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.226    0.001    4.234 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.009    0.273    0.289    4.523 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.273    0.000    4.524 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.011    0.196    0.281    4.805 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.196    0.000    4.805 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.009    0.275    0.284    5.089 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.275    0.001    5.090 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.004    0.052    0.190    5.279 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.052    0.000    5.280 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     5.280   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.206    3.794   library setup time
                                     3.794   data required time
---------------------------------------------------------------------------------
                                     3.794   data required time
                                    -5.280   data arrival time
---------------------------------------------------------------------------------
                                    -1.485   slack (VIOLATED)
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
