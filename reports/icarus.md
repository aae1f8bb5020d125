# Icarus ring period against ngspice

Each ring, every stage selected, runs in Icarus under -gspecify -ginterconnect with the SDF that OpenSTA wrote for it. The period is the mean of 3 cycles after 2, from the rising edges of in1, and is held to the ngspice period of the same run within 10%. The project's goal is 3%.

| ring | corner | ngspice (ps) | Icarus (ps) | error | goal | probe xcut1 rise/fall (ps) | specify (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 2030.28 | 2175.00 | +7.13% | missed | 29/27 | 99/90 |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 4142.40 | 4404.00 | +6.32% | missed | 58/79 | 99/90 |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 2684.92 | 2859.00 | +6.48% | missed | 38/43 | 99/90 |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 2429.96 | 2531.00 | +4.16% | missed | 80/72 | 156/166 |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 5034.55 | 5202.00 | +3.33% | missed | 165/172 | 156/166 |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 3234.62 | 3345.00 | +3.41% | missed | 103/104 | 156/166 |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 2600.11 | 2707.00 | +4.11% | missed | 69/113 | 139/234 |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 5506.72 | 5676.00 | +3.07% | missed | 136/287 | 139/234 |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 3500.71 | 3612.00 | +3.18% | missed | 87/168 | 139/234 |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 2619.99 | 2704.00 | +3.21% | missed | 100/71 | 176/154 |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 5368.72 | 5491.00 | +2.28% | met | 196/169 | 176/154 |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 3479.90 | 3563.00 | +2.39% | met | 128/102 | 176/154 |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 2666.08 | 2755.00 | +3.34% | missed | 92/100 | 151/167 |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 5272.15 | 5414.00 | +2.69% | met | 187/196 | 151/167 |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 3469.74 | 3564.00 | +2.72% | met | 122/128 | 151/167 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 3126.14 | 3227.00 | +3.23% | missed | 140/140 | 217/317 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 6218.67 | 6395.00 | +2.84% | met | 288/286 | 217/317 |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 4099.44 | 4209.00 | +2.67% | met | 189/185 | 217/317 |

Run: `python -m egris.icarus --report reports/icarus.md` at e9b74f2, 2026-12-20 20:51 UTC.
