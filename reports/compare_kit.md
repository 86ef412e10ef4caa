# ubmanch cells vs their kit peers

Corner **typ** (mos_tt, 1.2 V, 25 C). Written by `python -m ubmanch.compare`.

- **ours**: our layout, Magic C+R extraction, our ngspice bench (`ubmanch/characterize.py`).
- **kit, our bench**: the kit cell's layout from the kit GDS, extracted and simulated the same way.
- **kit lib**: the kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` (its own extraction and bench).

Units: ns, pF, pJ (internal energy per output edge), pW, um^2. Table points are (input transition, load) from the kit's 7x7 index. For each arc our tables use the worst sensitising side-input state (shown); the kit lib column uses its arc with that `when`, or its arc without `when`.

## ubm_aoi21_x1 vs sg13g2_a21oi_1

| quantity | ours | kit, our bench | kit lib |
|---|---|---|---|
| area | 14.5152 | | 9.072 |
| C(A1) rise/fall avg | 0.00434763 | 0.00440784 | 0.00301392 |
| C(A2) rise/fall avg | 0.00410652 | 0.00411005 | 0.00304949 |
| C(B1) rise/fall avg | 0.00459298 | 0.00459988 | 0.00287829 |
| leakage, mean of states | 75.7589 | 75.7609 | 114.477 |
| leakage, worst state | 96.4604 | 96.4609 | |
| A1->Y delay rise (0.0186, 0.001) [A2&!B1] | 0.0582211 | 0.0508573 | 0.0469064 |
| A1->Y delay rise (0.3294, 0.0648) [A2&!B1] | 0.534071 | 0.523536 | 0.536899 |
| A1->Y delay rise (1.263, 0.18) [A2&!B1] | 1.49889 | 1.48429 | 1.5496 |
| A1->Y transition rise (0.0186, 0.001) [A2&!B1] | 0.0441946 | 0.0356995 | 0.028014 |
| A1->Y transition rise (0.3294, 0.0648) [A2&!B1] | 0.562809 | 0.549597 | 0.551796 |
| A1->Y transition rise (1.263, 0.18) [A2&!B1] | 1.51266 | 1.49182 | 1.53994 |
| A1->Y internal energy rise (0.0186, 0.001) [A2&!B1] | 0.0107942 | 0.00926595 | 0.00445114 |
| A1->Y internal energy rise (0.3294, 0.0648) [A2&!B1] | 0.0110416 | 0.00951525 | 0.00439169 |
| A1->Y internal energy rise (1.263, 0.18) [A2&!B1] | 0.0113369 | 0.00980863 | 0.00463043 |
| A1->Y delay fall (0.0186, 0.001) [A2&!B1] | 0.0479592 | 0.0428992 | 0.0394882 |
| A1->Y delay fall (0.3294, 0.0648) [A2&!B1] | 0.435705 | 0.431337 | 0.467424 |
| A1->Y delay fall (1.263, 0.18) [A2&!B1] | 1.28217 | 1.27905 | 1.40214 |
| A1->Y transition fall (0.0186, 0.001) [A2&!B1] | 0.0399759 | 0.0334902 | 0.0275017 |
| A1->Y transition fall (0.3294, 0.0648) [A2&!B1] | 0.388712 | 0.382862 | 0.40801 |
| A1->Y transition fall (1.263, 0.18) [A2&!B1] | 1.05112 | 1.04655 | 1.18014 |
| A1->Y internal energy fall (0.0186, 0.001) [A2&!B1] | 4.20959e-5 | -0.000246951 | 0.0031325 |
| A1->Y internal energy fall (0.3294, 0.0648) [A2&!B1] | 1.13666e-5 | -0.000251616 | 0.00296748 |
| A1->Y internal energy fall (1.263, 0.18) [A2&!B1] | 0.000463843 | 0.000205263 | 0.00299207 |
| A1->Y internal energy rise + fall (0.0186, 0.001) | 0.0108362 | 0.009019 | 0.00758364 |
| A1->Y internal energy rise + fall (0.3294, 0.0648) | 0.0110529 | 0.00926364 | 0.00735917 |
| A1->Y internal energy rise + fall (1.263, 0.18) | 0.0118007 | 0.0100139 | 0.0076225 |
| A2->Y delay rise (0.0186, 0.001) [A1&!B1] | 0.0653754 | 0.0581119 | 0.0549386 |
| A2->Y delay rise (0.3294, 0.0648) [A1&!B1] | 0.542061 | 0.532359 | 0.546295 |
| A2->Y delay rise (1.263, 0.18) [A1&!B1] | 1.50738 | 1.49493 | 1.56075 |
| A2->Y transition rise (0.0186, 0.001) [A1&!B1] | 0.0520709 | 0.0435676 | 0.0357322 |
| A2->Y transition rise (0.3294, 0.0648) [A1&!B1] | 0.571508 | 0.559942 | 0.561644 |
| A2->Y transition rise (1.263, 0.18) [A1&!B1] | 1.52129 | 1.50486 | 1.55191 |
| A2->Y internal energy rise (0.0186, 0.001) [A1&!B1] | 0.0121511 | 0.0106593 | 0.00467404 |
| A2->Y internal energy rise (0.3294, 0.0648) [A1&!B1] | 0.0124542 | 0.0109213 | 0.00447773 |
| A2->Y internal energy rise (1.263, 0.18) [A1&!B1] | 0.0128262 | 0.0112908 | 0.00466082 |
| A2->Y delay fall (0.0186, 0.001) [A1&!B1] | 0.0519447 | 0.0469 | 0.0437283 |
| A2->Y delay fall (0.3294, 0.0648) [A1&!B1] | 0.430791 | 0.426432 | 0.449849 |
| A2->Y delay fall (1.263, 0.18) [A1&!B1] | 1.24411 | 1.2412 | 1.32493 |
| A2->Y transition fall (0.0186, 0.001) [A1&!B1] | 0.0399583 | 0.0334706 | 0.027242 |
| A2->Y transition fall (0.3294, 0.0648) [A1&!B1] | 0.388716 | 0.382873 | 0.396789 |
| A2->Y transition fall (1.263, 0.18) [A1&!B1] | 1.04359 | 1.03877 | 1.12278 |
| A2->Y internal energy fall (0.0186, 0.001) [A1&!B1] | 8.99963e-5 | -0.000190434 | 0.00473309 |
| A2->Y internal energy fall (0.3294, 0.0648) [A1&!B1] | 3.07359e-5 | -0.000236329 | 0.0045333 |
| A2->Y internal energy fall (1.263, 0.18) [A1&!B1] | 0.000346123 | 8.29299e-5 | 0.00455325 |
| A2->Y internal energy rise + fall (0.0186, 0.001) | 0.0122411 | 0.0104688 | 0.00940713 |
| A2->Y internal energy rise + fall (0.3294, 0.0648) | 0.0124849 | 0.0106849 | 0.00901103 |
| A2->Y internal energy rise + fall (1.263, 0.18) | 0.0131724 | 0.0113737 | 0.00921407 |
| B1->Y delay rise (0.0186, 0.001) [A1&!A2] | 0.0560489 | 0.049881 | 0.0442554 |
| B1->Y delay rise (0.3294, 0.0648) [A1&!A2] | 0.543141 | 0.535324 | 0.560809 |
| B1->Y delay rise (1.263, 0.18) [A1&!A2] | 1.56117 | 1.5496 | 1.662 |
| B1->Y transition rise (0.0186, 0.001) [A1&!A2] | 0.052024 | 0.0435277 | 0.0357169 |
| B1->Y transition rise (0.3294, 0.0648) [A1&!A2] | 0.571495 | 0.559953 | 0.567761 |
| B1->Y transition rise (1.263, 0.18) [A1&!A2] | 1.52143 | 1.50513 | 1.58928 |
| B1->Y internal energy rise (0.0186, 0.001) [A1&!A2] | 0.00939637 | 0.00828515 | 0.00252066 |
| B1->Y internal energy rise (0.3294, 0.0648) [A1&!A2] | 0.00954042 | 0.00847044 | 0.00247858 |
| B1->Y internal energy rise (1.263, 0.18) [A1&!A2] | 0.0100602 | 0.00899491 | 0.0029528 |
| B1->Y delay fall (0.0186, 0.001) [A1&!A2] | 0.0252333 | 0.0228647 | 0.0222611 |
| B1->Y delay fall (0.3294, 0.0648) [A1&!A2] | 0.309941 | 0.307776 | 0.340949 |
| B1->Y delay fall (1.263, 0.18) [A1&!A2] | 0.99213 | 0.989814 | 1.07259 |
| B1->Y transition fall (0.0186, 0.001) [A1&!A2] | 0.0187347 | 0.0153627 | 0.0144513 |
| B1->Y transition fall (0.3294, 0.0648) [A1&!A2] | 0.225679 | 0.223115 | 0.264301 |
| B1->Y transition fall (1.263, 0.18) [A1&!A2] | 0.665419 | 0.663098 | 0.806627 |
| B1->Y internal energy fall (0.0186, 0.001) [A1&!A2] | -0.000625588 | -0.00102552 | 0.00342973 |
| B1->Y internal energy fall (0.3294, 0.0648) [A1&!A2] | -0.000415066 | -0.000746639 | 0.00363901 |
| B1->Y internal energy fall (1.263, 0.18) [A1&!A2] | 3.4805e-5 | -0.000292595 | 0.00401817 |
| B1->Y internal energy rise + fall (0.0186, 0.001) | 0.00877078 | 0.00725963 | 0.00595039 |
| B1->Y internal energy rise + fall (0.3294, 0.0648) | 0.00912536 | 0.0077238 | 0.00611759 |
| B1->Y internal energy rise + fall (1.263, 0.18) | 0.010095 | 0.00870232 | 0.00697097 |

## ubm_aoi21_x2 vs sg13g2_a21oi_2

| quantity | ours | kit, our bench | kit lib |
|---|---|---|---|
| area | 21.7728 | | 14.5152 |
| C(A1) rise/fall avg | 0.00823693 | 0.00832836 | 0.00581309 |
| C(A2) rise/fall avg | 0.00853417 | 0.00876313 | 0.00608046 |
| C(B1) rise/fall avg | 0.00915725 | 0.00865804 | 0.00564011 |
| leakage, mean of states | 151.522 | 151.517 | 228.945 |
| leakage, worst state | 192.922 | 192.923 | |
| A1->Y delay rise (0.0186, 0.001) [A2&!B1] | 0.0588253 | 0.0450419 | 0.0426879 |
| A1->Y delay rise (0.3294, 0.0648) [A2&!B1] | 0.347843 | 0.33394 | 0.537448 |
| A1->Y delay rise (1.263, 0.18) [A2&!B1] | 0.973518 | 0.959867 | 1.55229 |
| A1->Y transition rise (0.0186, 0.001) [A2&!B1] | 0.0435748 | 0.0286101 | 0.0226643 |
| A1->Y transition rise (0.3294, 0.0648) [A2&!B1] | 0.307902 | 0.294983 | 0.553556 |
| A1->Y transition rise (1.263, 0.18) [A2&!B1] | 0.834907 | 0.825535 | 1.54644 |
| A1->Y internal energy rise (0.0186, 0.001) [A2&!B1] | 0.0222332 | 0.0177829 | 0.00887027 |
| A1->Y internal energy rise (0.3294, 0.0648) [A2&!B1] | 0.0226894 | 0.0181457 | 0.00887061 |
| A1->Y internal energy rise (1.263, 0.18) [A2&!B1] | 0.0237809 | 0.0191243 | 0.00948647 |
| A1->Y delay fall (0.0186, 0.001) [A2&!B1] | 0.0476077 | 0.0382197 | 0.0360984 |
| A1->Y delay fall (0.3294, 0.0648) [A2&!B1] | 0.295886 | 0.296934 | 0.466909 |
| A1->Y delay fall (1.263, 0.18) [A2&!B1] | 0.863556 | 0.901874 | 1.40259 |
| A1->Y transition fall (0.0186, 0.001) [A2&!B1] | 0.0340274 | 0.0287011 | 0.0239102 |
| A1->Y transition fall (0.3294, 0.0648) [A2&!B1] | 0.219146 | 0.219765 | 0.407943 |
| A1->Y transition fall (1.263, 0.18) [A2&!B1] | 0.616344 | 0.646425 | 1.18109 |
| A1->Y internal energy fall (0.0186, 0.001) [A2&!B1] | 0.000594894 | -0.00111722 | 0.00559958 |
| A1->Y internal energy fall (0.3294, 0.0648) [A2&!B1] | 0.000411565 | -0.00117071 | 0.00527666 |
| A1->Y internal energy fall (1.263, 0.18) [A2&!B1] | 0.00144766 | 0.000345905 | 0.00531036 |
| A1->Y internal energy rise + fall (0.0186, 0.001) | 0.0228281 | 0.0166657 | 0.0144698 |
| A1->Y internal energy rise + fall (0.3294, 0.0648) | 0.023101 | 0.016975 | 0.0141473 |
| A1->Y internal energy rise + fall (1.263, 0.18) | 0.0252285 | 0.0194702 | 0.0147968 |
| A2->Y delay rise (0.0186, 0.001) [A1&!B1] | 0.0509149 | 0.0536824 | 0.051005 |
| A2->Y delay rise (0.3294, 0.0648) [A1&!B1] | 0.33854 | 0.343193 | 0.545425 |
| A2->Y delay rise (1.263, 0.18) [A1&!B1] | 0.962937 | 0.969586 | 1.55976 |
| A2->Y transition rise (0.0186, 0.001) [A1&!B1] | 0.035753 | 0.0367003 | 0.0304121 |
| A2->Y transition rise (0.3294, 0.0648) [A1&!B1] | 0.299392 | 0.302225 | 0.560449 |
| A2->Y transition rise (1.263, 0.18) [A1&!B1] | 0.826141 | 0.83066 | 1.55086 |
| A2->Y internal energy rise (0.0186, 0.001) [A1&!B1] | 0.0192672 | 0.021171 | 0.00942544 |
| A2->Y internal energy rise (0.3294, 0.0648) [A1&!B1] | 0.0195362 | 0.0216482 | 0.00906816 |
| A2->Y internal energy rise (1.263, 0.18) [A1&!B1] | 0.0204986 | 0.0227574 | 0.00955639 |
| A2->Y delay fall (0.0186, 0.001) [A1&!B1] | 0.0430176 | 0.0435518 | 0.0407223 |
| A2->Y delay fall (0.3294, 0.0648) [A1&!B1] | 0.301005 | 0.292675 | 0.449969 |
| A2->Y delay fall (1.263, 0.18) [A1&!B1] | 0.905932 | 0.860641 | 1.32542 |
| A2->Y transition fall (0.0186, 0.001) [A1&!B1] | 0.0340477 | 0.0286843 | 0.0236192 |
| A2->Y transition fall (0.3294, 0.0648) [A1&!B1] | 0.22358 | 0.214915 | 0.396669 |
| A2->Y transition fall (1.263, 0.18) [A1&!B1] | 0.648721 | 0.613392 | 1.1246 |
| A2->Y internal energy fall (0.0186, 0.001) [A1&!B1] | 0.00050602 | -0.00104746 | 0.00897837 |
| A2->Y internal energy fall (0.3294, 0.0648) [A1&!B1] | 0.000430212 | -0.00125156 | 0.00853484 |
| A2->Y internal energy fall (1.263, 0.18) [A1&!B1] | 0.0019539 | -0.000248608 | 0.00858626 |
| A2->Y internal energy rise + fall (0.0186, 0.001) | 0.0197732 | 0.0201236 | 0.0184038 |
| A2->Y internal energy rise + fall (0.3294, 0.0648) | 0.0199664 | 0.0203967 | 0.017603 |
| A2->Y internal energy rise + fall (1.263, 0.18) | 0.0224525 | 0.0225088 | 0.0181426 |
| B1->Y delay rise (0.0186, 0.001) [!A1&A2] | 0.0494852 | 0.0440966 | 0.0306992 |
| B1->Y delay rise (0.3294, 0.0648) [!A1&A2] | 0.349684 | 0.345349 | 0.550788 |
| B1->Y delay rise (1.263, 0.18) [!A1&A2] | 1.03325 | 1.02946 | 1.6533 |
| B1->Y transition rise (0.0186, 0.001) [!A1&A2] | 0.0435176 | 0.0366387 | 0.0229142 |
| B1->Y transition rise (0.3294, 0.0648) [!A1&A2] | 0.310577 | 0.305071 | 0.560391 |
| B1->Y transition rise (1.263, 0.18) [!A1&A2] | 0.860551 | 0.856456 | 1.58506 |
| B1->Y internal energy rise (0.0186, 0.001) [!A1&A2] | 0.0172444 | 0.0159988 | 0.00431239 |
| B1->Y internal energy rise (0.3294, 0.0648) [!A1&A2] | 0.0175042 | 0.0163708 | 0.00460904 |
| B1->Y internal energy rise (1.263, 0.18) [!A1&A2] | 0.0192816 | 0.0181624 | 0.00558986 |
| B1->Y delay fall (0.0186, 0.001) [!A1&A2] | 0.0228179 | 0.0203385 | 0.0197865 |
| B1->Y delay fall (0.3294, 0.0648) [!A1&A2] | 0.231421 | 0.2288 | 0.339703 |
| B1->Y delay fall (1.263, 0.18) [!A1&A2] | 0.72949 | 0.726661 | 1.06959 |
| B1->Y transition fall (0.0186, 0.001) [!A1&A2] | 0.0152657 | 0.0122064 | 0.00967525 |
| B1->Y transition fall (0.3294, 0.0648) [!A1&A2] | 0.150316 | 0.149448 | 0.258399 |
| B1->Y transition fall (1.263, 0.18) [!A1&A2] | 0.490107 | 0.489596 | 0.801314 |
| B1->Y internal energy fall (0.0186, 0.001) [!A1&A2] | -0.0013059 | -0.00279302 | 0.00286253 |
| B1->Y internal energy fall (0.3294, 0.0648) [!A1&A2] | -0.00101672 | -0.00232362 | 0.0035466 |
| B1->Y internal energy fall (1.263, 0.18) [!A1&A2] | 0.000523349 | -0.000771245 | 0.00446567 |
| B1->Y internal energy rise + fall (0.0186, 0.001) | 0.0159385 | 0.0132058 | 0.00717492 |
| B1->Y internal energy rise + fall (0.3294, 0.0648) | 0.0164875 | 0.0140472 | 0.00815564 |
| B1->Y internal energy rise + fall (1.263, 0.18) | 0.0198049 | 0.0173912 | 0.0100555 |

## ubm_oai21_x1 vs sg13g2_o21ai_1

| quantity | ours | kit, our bench | kit lib |
|---|---|---|---|
| area | 14.5152 | | 9.072 |
| C(A1) rise/fall avg | 0.00469308 | 0.00458518 | 0.00337156 |
| C(A2) rise/fall avg | 0.00425441 | 0.00491642 | 0.00334058 |
| C(B1) rise/fall avg | 0.00459423 | 0.00510415 | 0.00320965 |
| leakage, mean of states | 76.0162 | 69.1927 | 126.648 |
| leakage, worst state | 129.376 | 92.4871 | |
| A1->Y delay rise (0.0186, 0.001) [!A2&B1] | 0.0631971 | 0.0729293 | 0.066851 |
| A1->Y delay rise (0.3294, 0.0648) [!A2&B1] | 0.548076 | 0.614308 | 0.626579 |
| A1->Y delay rise (1.263, 0.18) [!A2&B1] | 1.56075 | 1.69691 | 1.76604 |
| A1->Y transition rise (0.0186, 0.001) [!A2&B1] | 0.0577972 | 0.0588477 | 0.047436 |
| A1->Y transition rise (0.3294, 0.0648) [!A2&B1] | 0.574357 | 0.666843 | 0.66257 |
| A1->Y transition rise (1.263, 0.18) [!A2&B1] | 1.51845 | 1.76738 | 1.80406 |
| A1->Y internal energy rise (0.0186, 0.001) [!A2&B1] | 0.0101673 | 0.0114816 | 0.00512954 |
| A1->Y internal energy rise (0.3294, 0.0648) [!A2&B1] | 0.0103484 | 0.0117058 | 0.00490816 |
| A1->Y internal energy rise (1.263, 0.18) [!A2&B1] | 0.0108688 | 0.0121523 | 0.00504324 |
| A1->Y delay fall (0.0186, 0.001) [!A2&B1] | 0.0483942 | 0.0499902 | 0.0463237 |
| A1->Y delay fall (0.3294, 0.0648) [!A2&B1] | 0.428114 | 0.424772 | 0.444607 |
| A1->Y delay fall (1.263, 0.18) [!A2&B1] | 1.24387 | 1.22099 | 1.29328 |
| A1->Y transition fall (0.0186, 0.001) [!A2&B1] | 0.0303294 | 0.0328703 | 0.0269136 |
| A1->Y transition fall (0.3294, 0.0648) [!A2&B1] | 0.38214 | 0.38905 | 0.402078 |
| A1->Y transition fall (1.263, 0.18) [!A2&B1] | 1.0436 | 1.0602 | 1.13869 |
| A1->Y internal energy fall (0.0186, 0.001) [!A2&B1] | 0.000217244 | -0.000447254 | 0.00478476 |
| A1->Y internal energy fall (0.3294, 0.0648) [!A2&B1] | 0.000232332 | -0.00051447 | 0.00455651 |
| A1->Y internal energy fall (1.263, 0.18) [!A2&B1] | 0.000435186 | -0.00016167 | 0.00464309 |
| A1->Y internal energy rise + fall (0.0186, 0.001) | 0.0103846 | 0.0110344 | 0.0099143 |
| A1->Y internal energy rise + fall (0.3294, 0.0648) | 0.0105808 | 0.0111913 | 0.00946467 |
| A1->Y internal energy rise + fall (1.263, 0.18) | 0.011304 | 0.0119906 | 0.00968633 |
| A2->Y delay rise (0.0186, 0.001) [!A1&B1] | 0.0668325 | 0.0666826 | 0.0584573 |
| A2->Y delay rise (0.3294, 0.0648) [!A1&B1] | 0.53889 | 0.622192 | 0.645977 |
| A2->Y delay rise (1.263, 0.18) [!A1&B1] | 1.50055 | 1.76366 | 1.8818 |
| A2->Y transition rise (0.0186, 0.001) [!A1&B1] | 0.0577957 | 0.0588481 | 0.0474534 |
| A2->Y transition rise (0.3294, 0.0648) [!A1&B1] | 0.574363 | 0.666843 | 0.666164 |
| A2->Y transition rise (1.263, 0.18) [!A1&B1] | 1.51877 | 1.7646 | 1.83249 |
| A2->Y internal energy rise (0.0186, 0.001) [!A1&B1] | 0.0117602 | 0.00948411 | 0.00275159 |
| A2->Y internal energy rise (0.3294, 0.0648) [!A1&B1] | 0.0120134 | 0.00965939 | 0.0026203 |
| A2->Y internal energy rise (1.263, 0.18) [!A1&B1] | 0.0124289 | 0.0102004 | 0.00316137 |
| A2->Y delay fall (0.0186, 0.001) [!A1&B1] | 0.0537201 | 0.0430125 | 0.0393356 |
| A2->Y delay fall (0.3294, 0.0648) [!A1&B1] | 0.434518 | 0.415585 | 0.435625 |
| A2->Y delay fall (1.263, 0.18) [!A1&B1] | 1.25078 | 1.20998 | 1.28172 |
| A2->Y transition fall (0.0186, 0.001) [!A1&B1] | 0.0375174 | 0.024572 | 0.0188656 |
| A2->Y transition fall (0.3294, 0.0648) [!A1&B1] | 0.389859 | 0.378325 | 0.391921 |
| A2->Y transition fall (1.263, 0.18) [!A1&B1] | 1.05111 | 1.04667 | 1.1256 |
| A2->Y internal energy fall (0.0186, 0.001) [!A1&B1] | 0.000414656 | -0.000665304 | 0.00453392 |
| A2->Y internal energy fall (0.3294, 0.0648) [!A1&B1] | 0.000354633 | -0.000559383 | 0.00461038 |
| A2->Y internal energy fall (1.263, 0.18) [!A1&B1] | 0.000615113 | -0.00025704 | 0.00463405 |
| A2->Y internal energy rise + fall (0.0186, 0.001) | 0.0121748 | 0.0088188 | 0.00728551 |
| A2->Y internal energy rise + fall (0.3294, 0.0648) | 0.012368 | 0.00910001 | 0.00723068 |
| A2->Y internal energy rise + fall (1.263, 0.18) | 0.013044 | 0.00994338 | 0.00779542 |
| B1->Y delay rise (0.0186, 0.001) [!A1&A2] | 0.0288544 | 0.029875 | 0.0262102 |
| B1->Y delay rise (0.3294, 0.0648) [!A1&A2] | 0.341981 | 0.38121 | 0.41115 |
| B1->Y delay rise (1.263, 0.18) [!A1&A2] | 1.06956 | 1.17828 | 1.28195 |
| B1->Y transition rise (0.0186, 0.001) [!A1&A2] | 0.0273228 | 0.0277247 | 0.0165437 |
| B1->Y transition rise (0.3294, 0.0648) [!A1&A2] | 0.295036 | 0.340672 | 0.356645 |
| B1->Y transition rise (1.263, 0.18) [!A1&A2] | 0.837737 | 0.948394 | 1.06078 |
| B1->Y internal energy rise (0.0186, 0.001) [!A1&A2] | 0.00932498 | 0.00885871 | 0.00172564 |
| B1->Y internal energy rise (0.3294, 0.0648) [!A1&A2] | 0.00957368 | 0.0092135 | 0.00196397 |
| B1->Y internal energy rise (1.263, 0.18) [!A1&A2] | 0.0101124 | 0.00977877 | 0.00219218 |
| B1->Y delay fall (0.0186, 0.001) [!A1&A2] | 0.0461911 | 0.0426951 | 0.0305321 |
| B1->Y delay fall (0.3294, 0.0648) [!A1&A2] | 0.435517 | 0.428424 | 0.450671 |
| B1->Y delay fall (1.263, 0.18) [!A1&A2] | 1.28803 | 1.26644 | 1.36629 |
| B1->Y transition fall (0.0186, 0.001) [!A1&A2] | 0.0375175 | 0.0328765 | 0.0195124 |
| B1->Y transition fall (0.3294, 0.0648) [!A1&A2] | 0.389928 | 0.389023 | 0.404849 |
| B1->Y transition fall (1.263, 0.18) [!A1&A2] | 1.05904 | 1.06866 | 1.18574 |
| B1->Y internal energy fall (0.0186, 0.001) [!A1&A2] | 0.000359277 | -0.000463031 | 0.00241514 |
| B1->Y internal energy fall (0.3294, 0.0648) [!A1&A2] | 0.000409407 | -0.000356245 | 0.00256896 |
| B1->Y internal energy fall (1.263, 0.18) [!A1&A2] | 0.000891379 | 0.000214513 | 0.00277628 |
| B1->Y internal energy rise + fall (0.0186, 0.001) | 0.00968425 | 0.00839568 | 0.00414078 |
| B1->Y internal energy rise + fall (0.3294, 0.0648) | 0.00998309 | 0.00885725 | 0.00453293 |
| B1->Y internal energy rise + fall (1.263, 0.18) | 0.0110038 | 0.00999328 | 0.00496846 |

## ubm_oai21_x2 vs sg13g2_o21ai_1

| quantity | ours | kit, our bench | kit lib |
|---|---|---|---|
| area | 21.7728 | | 9.072 |
| C(A1) rise/fall avg | 0.00829947 | 0.00458518 | 0.00337156 |
| C(A2) rise/fall avg | 0.00875592 | 0.00491642 | 0.00334058 |
| C(B1) rise/fall avg | 0.00935025 | 0.00510415 | 0.00320965 |
| leakage, mean of states | 151.996 | 69.1927 | 126.648 |
| leakage, worst state | 258.707 | 92.4871 | |
| A1->Y delay rise (0.0186, 0.001) [!A2&B1] | 0.0612369 | 0.0729293 | 0.066851 |
| A1->Y delay rise (0.3294, 0.0648) [!A2&B1] | 0.347929 | 0.614308 | 0.626579 |
| A1->Y delay rise (1.263, 0.18) [!A2&B1] | 0.973624 | 1.69691 | 1.76604 |
| A1->Y transition rise (0.0186, 0.001) [!A2&B1] | 0.0496091 | 0.0588477 | 0.047436 |
| A1->Y transition rise (0.3294, 0.0648) [!A2&B1] | 0.314023 | 0.666843 | 0.66257 |
| A1->Y transition rise (1.263, 0.18) [!A2&B1] | 0.840462 | 1.76738 | 1.80406 |
| A1->Y internal energy rise (0.0186, 0.001) [!A2&B1] | 0.0230653 | 0.0114816 | 0.00512954 |
| A1->Y internal energy rise (0.3294, 0.0648) [!A2&B1] | 0.0234901 | 0.0117058 | 0.00490816 |
| A1->Y internal energy rise (1.263, 0.18) [!A2&B1] | 0.0247381 | 0.0121523 | 0.00504324 |
| A1->Y delay fall (0.0186, 0.001) [!A2&B1] | 0.0494653 | 0.0499902 | 0.0463237 |
| A1->Y delay fall (0.3294, 0.0648) [!A2&B1] | 0.297774 | 0.424772 | 0.444607 |
| A1->Y delay fall (1.263, 0.18) [!A2&B1] | 0.864871 | 1.22099 | 1.29328 |
| A1->Y transition fall (0.0186, 0.001) [!A2&B1] | 0.0320775 | 0.0328703 | 0.0269136 |
| A1->Y transition fall (0.3294, 0.0648) [!A2&B1] | 0.217199 | 0.38905 | 0.402078 |
| A1->Y transition fall (1.263, 0.18) [!A2&B1] | 0.615032 | 1.0602 | 1.13869 |
| A1->Y internal energy fall (0.0186, 0.001) [!A2&B1] | -3.77846e-6 | -0.000447254 | 0.00478476 |
| A1->Y internal energy fall (0.3294, 0.0648) [!A2&B1] | -0.000233454 | -0.00051447 | 0.00455651 |
| A1->Y internal energy fall (1.263, 0.18) [!A2&B1] | 0.000634021 | -0.00016167 | 0.00464309 |
| A1->Y internal energy rise + fall (0.0186, 0.001) | 0.0230615 | 0.0110344 | 0.0099143 |
| A1->Y internal energy rise + fall (0.3294, 0.0648) | 0.0232566 | 0.0111913 | 0.00946467 |
| A1->Y internal energy rise + fall (1.263, 0.18) | 0.0253721 | 0.0119906 | 0.00968633 |
| A2->Y delay rise (0.0186, 0.001) [!A1&B1] | 0.0564493 | 0.0666826 | 0.0584573 |
| A2->Y delay rise (0.3294, 0.0648) [!A1&B1] | 0.356718 | 0.622192 | 0.645977 |
| A2->Y delay rise (1.263, 0.18) [!A1&B1] | 1.03931 | 1.76366 | 1.8818 |
| A2->Y transition rise (0.0186, 0.001) [!A1&B1] | 0.0496101 | 0.0588481 | 0.0474534 |
| A2->Y transition rise (0.3294, 0.0648) [!A1&B1] | 0.315828 | 0.666843 | 0.666164 |
| A2->Y transition rise (1.263, 0.18) [!A1&B1] | 0.864496 | 1.7646 | 1.83249 |
| A2->Y internal energy rise (0.0186, 0.001) [!A1&B1] | 0.019624 | 0.00948411 | 0.00275159 |
| A2->Y internal energy rise (0.3294, 0.0648) [!A1&B1] | 0.0199551 | 0.00965939 | 0.0026203 |
| A2->Y internal energy rise (1.263, 0.18) [!A1&B1] | 0.0216587 | 0.0102004 | 0.00316137 |
| A2->Y delay fall (0.0186, 0.001) [!A1&B1] | 0.0432713 | 0.0430125 | 0.0393356 |
| A2->Y delay fall (0.3294, 0.0648) [!A1&B1] | 0.289853 | 0.415585 | 0.435625 |
| A2->Y delay fall (1.263, 0.18) [!A1&B1] | 0.854808 | 1.20998 | 1.28172 |
| A2->Y transition fall (0.0186, 0.001) [!A1&B1] | 0.0248475 | 0.024572 | 0.0188656 |
| A2->Y transition fall (0.3294, 0.0648) [!A1&B1] | 0.209365 | 0.378325 | 0.391921 |
| A2->Y transition fall (1.263, 0.18) [!A1&B1] | 0.606837 | 1.04667 | 1.1256 |
| A2->Y internal energy fall (0.0186, 0.001) [!A1&B1] | -0.000483266 | -0.000665304 | 0.00453392 |
| A2->Y internal energy fall (0.3294, 0.0648) [!A1&B1] | -0.000677616 | -0.000559383 | 0.00461038 |
| A2->Y internal energy fall (1.263, 0.18) [!A1&B1] | 8.75201e-5 | -0.00025704 | 0.00463405 |
| A2->Y internal energy rise + fall (0.0186, 0.001) | 0.0191407 | 0.0088188 | 0.00728551 |
| A2->Y internal energy rise + fall (0.3294, 0.0648) | 0.0192775 | 0.00910001 | 0.00723068 |
| A2->Y internal energy rise + fall (1.263, 0.18) | 0.0217462 | 0.00994338 | 0.00779542 |
| B1->Y delay rise (0.0186, 0.001) [A1&!A2] | 0.0262368 | 0.029875 | 0.0262102 |
| B1->Y delay rise (0.3294, 0.0648) [A1&!A2] | 0.248705 | 0.38121 | 0.41115 |
| B1->Y delay rise (1.263, 0.18) [A1&!A2] | 0.773022 | 1.17828 | 1.28195 |
| B1->Y transition rise (0.0186, 0.001) [A1&!A2] | 0.0232514 | 0.0277247 | 0.0165437 |
| B1->Y transition rise (0.3294, 0.0648) [A1&!A2] | 0.186782 | 0.340672 | 0.356645 |
| B1->Y transition rise (1.263, 0.18) [A1&!A2] | 0.579667 | 0.948394 | 1.06078 |
| B1->Y internal energy rise (0.0186, 0.001) [A1&!A2] | 0.0180033 | 0.00885871 | 0.00172564 |
| B1->Y internal energy rise (0.3294, 0.0648) [A1&!A2] | 0.018433 | 0.0092135 | 0.00196397 |
| B1->Y internal energy rise (1.263, 0.18) [A1&!A2] | 0.0202755 | 0.00977877 | 0.00219218 |
| B1->Y delay fall (0.0186, 0.001) [A1&!A2] | 0.0418251 | 0.0426951 | 0.0305321 |
| B1->Y delay fall (0.3294, 0.0648) [A1&!A2] | 0.298895 | 0.428424 | 0.450671 |
| B1->Y delay fall (1.263, 0.18) [A1&!A2] | 0.904783 | 1.26644 | 1.36629 |
| B1->Y transition fall (0.0186, 0.001) [A1&!A2] | 0.0320812 | 0.0328765 | 0.0195124 |
| B1->Y transition fall (0.3294, 0.0648) [A1&!A2] | 0.222601 | 0.389023 | 0.404849 |
| B1->Y transition fall (1.263, 0.18) [A1&!A2] | 0.64904 | 1.06866 | 1.18574 |
| B1->Y internal energy fall (0.0186, 0.001) [A1&!A2] | -5.5012e-5 | -0.000463031 | 0.00241514 |
| B1->Y internal energy fall (0.3294, 0.0648) [A1&!A2] | -6.81995e-5 | -0.000356245 | 0.00256896 |
| B1->Y internal energy fall (1.263, 0.18) [A1&!A2] | 0.0015912 | 0.000214513 | 0.00277628 |
| B1->Y internal energy rise + fall (0.0186, 0.001) | 0.0179483 | 0.00839568 | 0.00414078 |
| B1->Y internal energy rise + fall (0.3294, 0.0648) | 0.0183648 | 0.00885725 | 0.00453293 |
| B1->Y internal energy rise + fall (1.263, 0.18) | 0.0218667 | 0.00999328 | 0.00496846 |

## Wide dynamic cells vs kit cells

Same bench for both (Magic C+R extraction, ngspice, typ); point (3, 3) of the kit index. **ours**: evaluate delay = worst data -> Y arc (the legal evaluate edge, clock already in evaluate) and the clock -> Y evaluate arc; energy per evaluation = internal energy of the clock's evaluate and precharge edges with Y switching (clock-pin energy included), the output load's own CV^2 excluded as in every column. **kit**: a path of kit cells with the same function; delay = sum over the critical path's stages of each one's worst arc (rise or fall) at the same point, energy = sum over every kit cell of its worst arc's rise + fall internal energy (every cell switches once), area and leakage summed over every kit cell.

| cell | kit path | area ours / kit (um^2) | data->Y ours / kit (ns) | clock->Y ours (ns) | precharge ours (ns) | energy/eval ours / kit (pJ) | leakage mean ours / kit (pW) |
|---|---|---|---|---|---|---|---|
| ubm_dn_nand4_x1 | sg13g2_nand4_1 | 39.9168 / 10.8864 | 0.83333 / 0.688632 | 0.832155 | 0.396404 | 0.015725 / 0.0138312 | 32.971 / 61.9105 |
| ubm_dp_nor4_x1 | sg13g2_nor4_1 | 39.9168 / 10.8864 | 1.21431 / 0.952541 | 1.21279 | 0.356077 | 0.0187923 / 0.0140671 | 50.3147 / 45.6821 |
| ubm_dn_nand6_x1 | nand4 + nand2 -> or2 | 61.6896 / 27.216 | 1.20041 / 1.03702 | 1.19644 | 0.390788 | 0.0260066 / 0.037916 | 39.1338 / 211.741 |
| ubm_dp_nor6_x1 | nor4 + nor2 -> and2 | 61.6896 / 27.216 | 1.80644 / 1.30495 | 1.80088 | 0.354039 | 0.0306614 / 0.0379883 | 49.6904 / 214.953 |
| ubm_dn_nand8_x1 | 2 x nand4 -> or2 | 79.8336 / 30.8448 | 1.60611 / 1.03702 | 1.59998 | 0.39133 | 0.0358597 / 0.043584 | 45.3205 / 215.062 |
| ubm_dp_nor8_x1 | 2 x nor4 -> and2 | 79.8336 / 30.8448 | 2.47226 / 1.30495 | 2.4634 | 0.356251 | 0.0421309 / 0.04425 | 49.6401 / 206.672 |

A dynamic cell also needs its clock phase each cycle and gives its result only in evaluate: the precharge time above is spent every cycle, and an N cell feeds only P cells.

## Notes

- Internal energy convention (ours, both ubmanch columns): energy from VDD over the output edge's half period, less DC current x time, less VDD x C_load x output swing for a rising output. A falling output therefore carries only short-circuit/internal-node energy (about 0, can be slightly negative). The kit lib splits its energy between the two edges differently; compare the rise + fall rows.
- Input capacitance (ours): charge from the input source over its edge / VDD at the first table point (0.0186 ns, 0.001 pF), Miller charge included; the kit lib figure is lower on every cell, also for the kit's own layout on our bench, so that is a bench difference.
- Leakage: DC operating point per input state, VDD x I(VDD).

## Runtimes

Kit peers (3 cells, typ): 1318 transient points in 42.0 s on 8 processes (31.4 points/s, 242 CPU-s).

Library (`python -m ubmanch.liberty`): ubm_aoi21_x1, ubm_aoi21_x2, ubm_oai21_x1, ubm_oai21_x2 at typ, slow: 1296 transient points in 227.5 s of simulation on 8 processes (5.7 points/s); 234.5 s with extraction and writing. ngspice CPU time 256 s (0.20 s/point), so about 128 s of simulation on 2 free cores. The machine was shared with other jobs while this was measured.

## Time step check

`characterize.step_check` on ubm_aoi21_x1, every arc, table points {0,3,6} x {0,3,6}: the largest difference between the step used and a 4x finer one.

| corner | quantity | largest difference | where (pin, i, j) |
|---|---|---|---|
| typ | cell_rise | 0.060 % | B1, 0, 3 |
| typ | cell_fall | 0.170 % | B1, 0, 3 |
| typ | rise_transition | 0.084 % | A1, 6, 0 |
| typ | fall_transition | 0.067 % | B1, 3, 3 |
| typ | rise_power | 0.535 % | A2, 0, 3 |
| typ | fall_power | 0.358 % | A1, 0, 6 |
| typ | pin_cap_rise | 0.021 % | A2, 0, 0 |
| typ | pin_cap_fall | 0.061 % | A2, 0, 0 |
| slow | cell_rise | 0.049 % | A2, 0, 3 |
| slow | cell_fall | 0.118 % | B1, 0, 3 |
| slow | rise_transition | 0.062 % | A1, 6, 0 |
| slow | fall_transition | 0.054 % | A2, 6, 0 |
| slow | rise_power | 0.467 % | A2, 0, 3 |
| slow | fall_power | 0.244 % | A1, 0, 6 |
| slow | pin_cap_rise | 0.014 % | A2, 0, 0 |
| slow | pin_cap_fall | 0.064 % | A2, 0, 0 |

Energies are compared relative to the larger |internal energy| of the arc's two edges at that point (a falling output's internal energy is close to zero).

