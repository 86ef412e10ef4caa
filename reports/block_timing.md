# Block carry16: worst paths (OpenSTA in OpenROAD)

Clock `clk` 4.0 ns, ideal (no clock tree), input/output delay 0, parasitics estimated from global routing (ORFS ihp-sg13g2 setRC.tcl).
Kit cells: sg13g2_stdcell typ 1.20 V 25 C and slow 1.08 V 125 C Liberty.

Our cells: views/ubmanch_typ.lib and views/ubmanch_slow.lib.

**Not timed: these masters of ours have no Liberty cell yet.** They are in the block but not in views/ubmanch_typ.lib / views/ubmanch_slow.lib, so OpenSTA sees them as black boxes (LEF only, no arcs): `ubm_carry4_dyn`, `ubm_carry4_st`. Arcs from the input flops stop at them, so the output flops behind them get no timed path. Those parts are checked functionally only: precharge while clk is high, evaluate while clk is low, capture by the output flops on the rising edge (ubmanch/block.py testbench).

| corner | worst slack (ns) | path group | from | to | worst clk-group slack (ns) | its arrival (ns) | ubm stages on it |
|---|---:|---|---|---|---:|---:|---:|
| typ | -0.087 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd8 (rising edge-triggered flip-flop clocked by clk) | -0.087 | 3.965 | 8 |
| slow | -1.332 (VIOLATED) | clk | clk (clock source 'clk') | u_f_cd8 (rising edge-triggered flip-flop clocked by clk) | -1.332 | 5.122 | 8 |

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
     2    0.014    0.139    0.212    2.567 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.139    0.000    2.567 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.213    0.209    2.776 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.213    0.000    2.776 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.101    0.160    2.936 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.101    0.000    2.936 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.196    0.186    3.122 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.196    0.000    3.122 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.127    0.179    3.301 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.127    0.000    3.302 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.197    0.193    3.494 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.197    0.000    3.495 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.108    0.163    3.658 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.108    0.001    3.658 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.191    0.183    3.842 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.191    0.000    3.842 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.040    0.122    3.964 ^ u_o_cd8/X (sg13g2_buf_1)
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

Dynamic cells, {'typ': {'slack': -0.087, 'status': 'VIOLATED', 'group': 'clk', 'arrival': 3.965, 'our_stages': 8, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_cd8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: typ\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.339    0.000    0.000    2.000 v clk (in)\n                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)\n     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.102    0.001    2.127 ^ u_pck0/CK (ubm_pckbuf_x1)\n     6    0.047    0.198    0.223    2.350 ^ u_pck0/CLK (ubm_pckbuf_x1)\n                   0.198    0.005    2.355 ^ u_dy0/CLK (ubm_dn_aoi21_x1)\n     2    0.014    0.139    0.212    2.567 v u_dy0/Y (ubm_dn_aoi21_x1)\n                   0.139    0.000    2.567 v u_dy1/A2 (ubm_dp_oai21_x1)\n     2    0.012    0.213    0.209    2.776 ^ u_dy1/Y (ubm_dp_oai21_x1)\n                   0.213    0.000    2.776 ^ u_dy2/A2 (ubm_dn_aoi21_x1)\n     2    0.009    0.101    0.160    2.936 v u_dy2/Y (ubm_dn_aoi21_x1)\n                   0.101    0.000    2.936 v u_dy3/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.196    0.186    3.122 ^ u_dy3/Y (ubm_dp_oai21_x1)\n                   0.196    0.000    3.122 ^ u_dy4/A2 (ubm_dn_aoi21_x1)\n     2    0.012    0.127    0.179    3.301 v u_dy4/Y (ubm_dn_aoi21_x1)\n                   0.127    0.000    3.302 v u_dy5/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.197    0.193    3.494 ^ u_dy5/Y (ubm_dp_oai21_x1)\n                   0.197    0.000    3.495 ^ u_dy6/A2 (ubm_dn_aoi21_x1)\n     2    0.010    0.108    0.163    3.658 v u_dy6/Y (ubm_dn_aoi21_x1)\n                   0.108    0.001    3.658 v u_dy7/A2 (ubm_dp_oai21_x1)\n     2    0.010    0.191    0.183    3.842 ^ u_dy7/Y (ubm_dp_oai21_x1)\n                   0.191    0.000    3.842 ^ u_o_cd8/A (sg13g2_buf_1)\n     1    0.006    0.040    0.122    3.964 ^ u_o_cd8/X (sg13g2_buf_1)\n                   0.040    0.000    3.965 ^ u_f_cd8/D (sg13g2_dfrbp_1)\n                                     3.965   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)\n                           -0.122    3.878   library setup time\n                                     3.878   data required time\n---------------------------------------------------------------------------------\n                                     3.878   data required time\n                                    -3.965   data arrival time\n---------------------------------------------------------------------------------\n                                    -0.087   slack (VIOLATED)"}, 'slow': {'slack': -1.332, 'status': 'VIOLATED', 'group': 'clk', 'arrival': 5.122, 'our_stages': 8, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_cd8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: slow\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.323    0.000    0.000    2.000 v clk (in)\n                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)\n     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.151    0.000    2.165 ^ u_pck0/CK (ubm_pckbuf_x1)\n     6    0.046    0.302    0.350    2.516 ^ u_pck0/CLK (ubm_pckbuf_x1)\n                   0.302    0.005    2.520 ^ u_dy0/CLK (ubm_dn_aoi21_x1)\n     2    0.014    0.223    0.351    2.872 v u_dy0/Y (ubm_dn_aoi21_x1)\n                   0.223    0.000    2.872 v u_dy1/A2 (ubm_dp_oai21_x1)\n     2    0.012    0.326    0.332    3.203 ^ u_dy1/Y (ubm_dp_oai21_x1)\n                   0.326    0.000    3.204 ^ u_dy2/A2 (ubm_dn_aoi21_x1)\n     2    0.008    0.159    0.263    3.467 v u_dy2/Y (ubm_dn_aoi21_x1)\n                   0.159    0.000    3.467 v u_dy3/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.300    0.293    3.761 ^ u_dy3/Y (ubm_dp_oai21_x1)\n                   0.300    0.000    3.761 ^ u_dy4/A2 (ubm_dn_aoi21_x1)\n     2    0.012    0.202    0.293    4.054 v u_dy4/Y (ubm_dn_aoi21_x1)\n                   0.202    0.000    4.055 v u_dy5/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.300    0.306    4.360 ^ u_dy5/Y (ubm_dp_oai21_x1)\n                   0.300    0.000    4.360 ^ u_dy6/A2 (ubm_dn_aoi21_x1)\n     2    0.009    0.170    0.266    4.627 v u_dy6/Y (ubm_dn_aoi21_x1)\n                   0.170    0.001    4.627 v u_dy7/A2 (ubm_dp_oai21_x1)\n     2    0.010    0.293    0.291    4.919 ^ u_dy7/Y (ubm_dp_oai21_x1)\n                   0.293    0.000    4.919 ^ u_o_cd8/A (sg13g2_buf_1)\n     1    0.006    0.062    0.203    5.122 ^ u_o_cd8/X (sg13g2_buf_1)\n                   0.062    0.000    5.122 ^ u_f_cd8/D (sg13g2_dfrbp_1)\n                                     5.122   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)\n                           -0.210    3.790   library setup time\n                                     3.790   data required time\n---------------------------------------------------------------------------------\n                                     3.790   data required time\n                                    -5.122   data arrival time\n---------------------------------------------------------------------------------\n                                    -1.332   slack (VIOLATED)"}}: the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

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
     2    0.014    0.139    0.212    2.567 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.139    0.000    2.567 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.213    0.209    2.776 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.213    0.000    2.776 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.101    0.160    2.936 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.101    0.000    2.936 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.196    0.186    3.122 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.196    0.000    3.122 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.127    0.179    3.301 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.127    0.000    3.302 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.197    0.193    3.494 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.197    0.000    3.495 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.010    0.108    0.163    3.658 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.108    0.001    3.658 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.191    0.183    3.842 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.191    0.000    3.842 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.040    0.122    3.964 ^ u_o_cd8/X (sg13g2_buf_1)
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

Dynamic cells, {'typ': {'slack': 0.531, 'status': 'MET', 'group': 'clk', 'arrival': 3.347, 'our_stages': 1, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_pb8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_pb8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: typ\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.339    0.000    0.000    2.000 v clk (in)\n                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)\n     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.102    0.000    2.127 ^ u_pck1/CK (ubm_pckbuf_x1)\n     3    0.056    0.179    0.213    2.340 v u_pck1/CLKB (ubm_pckbuf_x1)\n                   0.179    0.006    2.346 v u_wp8/CLKB (ubm_dp_nor8_x1)\n     1    0.006    0.432    0.846    3.192 ^ u_wp8/Y (ubm_dp_nor8_x1)\n                   0.432    0.000    3.192 ^ u_o_pb8/A (sg13g2_buf_1)\n     1    0.004    0.040    0.154    3.347 ^ u_o_pb8/X (sg13g2_buf_1)\n                   0.040    0.000    3.347 ^ u_f_pb8/D (sg13g2_dfrbp_1)\n                                     3.347   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)\n                           -0.122    3.878   library setup time\n                                     3.878   data required time\n---------------------------------------------------------------------------------\n                                     3.878   data required time\n                                    -3.347   data arrival time\n---------------------------------------------------------------------------------\n                                     0.531   slack (MET)"}, 'slow': {'slack': -0.329, 'status': 'VIOLATED', 'group': 'clk', 'arrival': 4.12, 'our_stages': 1, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_pb8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_pb8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: slow\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.323    0.000    0.000    2.000 v clk (in)\n                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)\n     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.151    0.000    2.165 ^ u_pck1/CK (ubm_pckbuf_x1)\n     3    0.055    0.290    0.343    2.508 v u_pck1/CLKB (ubm_pckbuf_x1)\n                   0.290    0.006    2.514 v u_wp8/CLKB (ubm_dp_nor8_x1)\n     1    0.006    0.638    1.344    3.858 ^ u_wp8/Y (ubm_dp_nor8_x1)\n                   0.638    0.000    3.858 ^ u_o_pb8/A (sg13g2_buf_1)\n     1    0.003    0.061    0.261    4.120 ^ u_o_pb8/X (sg13g2_buf_1)\n                   0.061    0.000    4.120 ^ u_f_pb8/D (sg13g2_dfrbp_1)\n                                     4.120   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)\n                           -0.209    3.791   library setup time\n                                     3.791   data required time\n---------------------------------------------------------------------------------\n                                     3.791   data required time\n                                    -4.120   data arrival time\n---------------------------------------------------------------------------------\n                                    -0.329   slack (VIOLATED)"}}: the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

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
     2    0.014    0.223    0.351    2.872 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.223    0.000    2.872 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.326    0.332    3.203 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.326    0.000    3.204 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.159    0.263    3.467 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.159    0.000    3.467 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.293    3.761 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.300    0.000    3.761 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.202    0.293    4.054 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.202    0.000    4.055 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.306    4.360 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.300    0.000    4.360 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.170    0.266    4.627 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.170    0.001    4.627 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.293    0.291    4.919 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.293    0.000    4.919 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.062    0.203    5.122 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.062    0.000    5.122 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     5.122   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.210    3.790   library setup time
                                     3.790   data required time
---------------------------------------------------------------------------------
                                     3.790   data required time
                                    -5.122   data arrival time
---------------------------------------------------------------------------------
                                    -1.332   slack (VIOLATED)
```

Dynamic cells, {'typ': {'slack': -0.087, 'status': 'VIOLATED', 'group': 'clk', 'arrival': 3.965, 'our_stages': 8, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_cd8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: typ\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.339    0.000    0.000    2.000 v clk (in)\n                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)\n     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.102    0.001    2.127 ^ u_pck0/CK (ubm_pckbuf_x1)\n     6    0.047    0.198    0.223    2.350 ^ u_pck0/CLK (ubm_pckbuf_x1)\n                   0.198    0.005    2.355 ^ u_dy0/CLK (ubm_dn_aoi21_x1)\n     2    0.014    0.139    0.212    2.567 v u_dy0/Y (ubm_dn_aoi21_x1)\n                   0.139    0.000    2.567 v u_dy1/A2 (ubm_dp_oai21_x1)\n     2    0.012    0.213    0.209    2.776 ^ u_dy1/Y (ubm_dp_oai21_x1)\n                   0.213    0.000    2.776 ^ u_dy2/A2 (ubm_dn_aoi21_x1)\n     2    0.009    0.101    0.160    2.936 v u_dy2/Y (ubm_dn_aoi21_x1)\n                   0.101    0.000    2.936 v u_dy3/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.196    0.186    3.122 ^ u_dy3/Y (ubm_dp_oai21_x1)\n                   0.196    0.000    3.122 ^ u_dy4/A2 (ubm_dn_aoi21_x1)\n     2    0.012    0.127    0.179    3.301 v u_dy4/Y (ubm_dn_aoi21_x1)\n                   0.127    0.000    3.302 v u_dy5/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.197    0.193    3.494 ^ u_dy5/Y (ubm_dp_oai21_x1)\n                   0.197    0.000    3.495 ^ u_dy6/A2 (ubm_dn_aoi21_x1)\n     2    0.010    0.108    0.163    3.658 v u_dy6/Y (ubm_dn_aoi21_x1)\n                   0.108    0.001    3.658 v u_dy7/A2 (ubm_dp_oai21_x1)\n     2    0.010    0.191    0.183    3.842 ^ u_dy7/Y (ubm_dp_oai21_x1)\n                   0.191    0.000    3.842 ^ u_o_cd8/A (sg13g2_buf_1)\n     1    0.006    0.040    0.122    3.964 ^ u_o_cd8/X (sg13g2_buf_1)\n                   0.040    0.000    3.965 ^ u_f_cd8/D (sg13g2_dfrbp_1)\n                                     3.965   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)\n                           -0.122    3.878   library setup time\n                                     3.878   data required time\n---------------------------------------------------------------------------------\n                                     3.878   data required time\n                                    -3.965   data arrival time\n---------------------------------------------------------------------------------\n                                    -0.087   slack (VIOLATED)"}, 'slow': {'slack': -1.332, 'status': 'VIOLATED', 'group': 'clk', 'arrival': 5.122, 'our_stages': 8, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_cd8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_cd8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: slow\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.323    0.000    0.000    2.000 v clk (in)\n                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)\n     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.151    0.000    2.165 ^ u_pck0/CK (ubm_pckbuf_x1)\n     6    0.046    0.302    0.350    2.516 ^ u_pck0/CLK (ubm_pckbuf_x1)\n                   0.302    0.005    2.520 ^ u_dy0/CLK (ubm_dn_aoi21_x1)\n     2    0.014    0.223    0.351    2.872 v u_dy0/Y (ubm_dn_aoi21_x1)\n                   0.223    0.000    2.872 v u_dy1/A2 (ubm_dp_oai21_x1)\n     2    0.012    0.326    0.332    3.203 ^ u_dy1/Y (ubm_dp_oai21_x1)\n                   0.326    0.000    3.204 ^ u_dy2/A2 (ubm_dn_aoi21_x1)\n     2    0.008    0.159    0.263    3.467 v u_dy2/Y (ubm_dn_aoi21_x1)\n                   0.159    0.000    3.467 v u_dy3/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.300    0.293    3.761 ^ u_dy3/Y (ubm_dp_oai21_x1)\n                   0.300    0.000    3.761 ^ u_dy4/A2 (ubm_dn_aoi21_x1)\n     2    0.012    0.202    0.293    4.054 v u_dy4/Y (ubm_dn_aoi21_x1)\n                   0.202    0.000    4.055 v u_dy5/A2 (ubm_dp_oai21_x1)\n     2    0.011    0.300    0.306    4.360 ^ u_dy5/Y (ubm_dp_oai21_x1)\n                   0.300    0.000    4.360 ^ u_dy6/A2 (ubm_dn_aoi21_x1)\n     2    0.009    0.170    0.266    4.627 v u_dy6/Y (ubm_dn_aoi21_x1)\n                   0.170    0.001    4.627 v u_dy7/A2 (ubm_dp_oai21_x1)\n     2    0.010    0.293    0.291    4.919 ^ u_dy7/Y (ubm_dp_oai21_x1)\n                   0.293    0.000    4.919 ^ u_o_cd8/A (sg13g2_buf_1)\n     1    0.006    0.062    0.203    5.122 ^ u_o_cd8/X (sg13g2_buf_1)\n                   0.062    0.000    5.122 ^ u_f_cd8/D (sg13g2_dfrbp_1)\n                                     5.122   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)\n                           -0.210    3.790   library setup time\n                                     3.790   data required time\n---------------------------------------------------------------------------------\n                                     3.790   data required time\n                                    -5.122   data arrival time\n---------------------------------------------------------------------------------\n                                    -1.332   slack (VIOLATED)"}}: the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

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
     2    0.014    0.223    0.351    2.872 v u_dy0/Y (ubm_dn_aoi21_x1)
                   0.223    0.000    2.872 v u_dy1/A2 (ubm_dp_oai21_x1)
     2    0.012    0.326    0.332    3.203 ^ u_dy1/Y (ubm_dp_oai21_x1)
                   0.326    0.000    3.204 ^ u_dy2/A2 (ubm_dn_aoi21_x1)
     2    0.008    0.159    0.263    3.467 v u_dy2/Y (ubm_dn_aoi21_x1)
                   0.159    0.000    3.467 v u_dy3/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.293    3.761 ^ u_dy3/Y (ubm_dp_oai21_x1)
                   0.300    0.000    3.761 ^ u_dy4/A2 (ubm_dn_aoi21_x1)
     2    0.012    0.202    0.293    4.054 v u_dy4/Y (ubm_dn_aoi21_x1)
                   0.202    0.000    4.055 v u_dy5/A2 (ubm_dp_oai21_x1)
     2    0.011    0.300    0.306    4.360 ^ u_dy5/Y (ubm_dp_oai21_x1)
                   0.300    0.000    4.360 ^ u_dy6/A2 (ubm_dn_aoi21_x1)
     2    0.009    0.170    0.266    4.627 v u_dy6/Y (ubm_dn_aoi21_x1)
                   0.170    0.001    4.627 v u_dy7/A2 (ubm_dp_oai21_x1)
     2    0.010    0.293    0.291    4.919 ^ u_dy7/Y (ubm_dp_oai21_x1)
                   0.293    0.000    4.919 ^ u_o_cd8/A (sg13g2_buf_1)
     1    0.006    0.062    0.203    5.122 ^ u_o_cd8/X (sg13g2_buf_1)
                   0.062    0.000    5.122 ^ u_f_cd8/D (sg13g2_dfrbp_1)
                                     5.122   data arrival time

                   0.000    4.000    4.000   clock clk (rise edge)
                            0.000    4.000   clock network delay (ideal)
                            0.000    4.000   clock reconvergence pessimism
                                     4.000 ^ u_f_cd8/CLK (sg13g2_dfrbp_1)
                           -0.210    3.790   library setup time
                                     3.790   data required time
---------------------------------------------------------------------------------
                                     3.790   data required time
                                    -5.122   data arrival time
---------------------------------------------------------------------------------
                                    -1.332   slack (VIOLATED)
```

Dynamic cells, {'typ': {'slack': 0.531, 'status': 'MET', 'group': 'clk', 'arrival': 3.347, 'our_stages': 1, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_pb8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_pb8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: typ\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.339    0.000    0.000    2.000 v clk (in)\n                   0.052    0.026    2.026 v u_ckinv/A (sg13g2_inv_1)\n     2    0.023    0.102    0.101    2.127 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.102    0.000    2.127 ^ u_pck1/CK (ubm_pckbuf_x1)\n     3    0.056    0.179    0.213    2.340 v u_pck1/CLKB (ubm_pckbuf_x1)\n                   0.179    0.006    2.346 v u_wp8/CLKB (ubm_dp_nor8_x1)\n     1    0.006    0.432    0.846    3.192 ^ u_wp8/Y (ubm_dp_nor8_x1)\n                   0.432    0.000    3.192 ^ u_o_pb8/A (sg13g2_buf_1)\n     1    0.004    0.040    0.154    3.347 ^ u_o_pb8/X (sg13g2_buf_1)\n                   0.040    0.000    3.347 ^ u_f_pb8/D (sg13g2_dfrbp_1)\n                                     3.347   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)\n                           -0.122    3.878   library setup time\n                                     3.878   data required time\n---------------------------------------------------------------------------------\n                                     3.878   data required time\n                                    -3.347   data arrival time\n---------------------------------------------------------------------------------\n                                     0.531   slack (MET)"}, 'slow': {'slack': -0.329, 'status': 'VIOLATED', 'group': 'clk', 'arrival': 4.12, 'our_stages': 1, 'dyn_arcs': 1, 'start': "clk (clock source 'clk')", 'end': 'u_f_pb8 (rising edge-triggered flip-flop clocked by clk)', 'path': "Startpoint: clk (clock source 'clk')\nEndpoint: u_f_pb8 (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\nPath Type: max\nCorner: slow\n\nFanout      Cap     Slew    Delay     Time   Description\n---------------------------------------------------------------------------------\n                   0.000    2.000    2.000   clock clk (fall edge)\n    70    0.323    0.000    0.000    2.000 v clk (in)\n                   0.049    0.025    2.025 v u_ckinv/A (sg13g2_inv_1)\n     2    0.022    0.151    0.140    2.165 ^ u_ckinv/Y (sg13g2_inv_1)\n                   0.151    0.000    2.165 ^ u_pck1/CK (ubm_pckbuf_x1)\n     3    0.055    0.290    0.343    2.508 v u_pck1/CLKB (ubm_pckbuf_x1)\n                   0.290    0.006    2.514 v u_wp8/CLKB (ubm_dp_nor8_x1)\n     1    0.006    0.638    1.344    3.858 ^ u_wp8/Y (ubm_dp_nor8_x1)\n                   0.638    0.000    3.858 ^ u_o_pb8/A (sg13g2_buf_1)\n     1    0.003    0.061    0.261    4.120 ^ u_o_pb8/X (sg13g2_buf_1)\n                   0.061    0.000    4.120 ^ u_f_pb8/D (sg13g2_dfrbp_1)\n                                     4.120   data arrival time\n\n                   0.000    4.000    4.000   clock clk (rise edge)\n                            0.000    4.000   clock network delay (ideal)\n                            0.000    4.000   clock reconvergence pessimism\n                                     4.000 ^ u_f_pb8/CLK (sg13g2_dfrbp_1)\n                           -0.209    3.791   library setup time\n                                     3.791   data required time\n---------------------------------------------------------------------------------\n                                     3.791   data required time\n                                    -4.120   data arrival time\n---------------------------------------------------------------------------------\n                                    -0.329   slack (VIOLATED)"}}: the precharge clock (clk -> u_ckinv -> pckbuf -> CLK/CLKB pins) reaches Y through the clock arcs, the data through the evaluate-only data arcs.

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
