# Icarus ring period against ngspice

Each ring, every stage selected, runs in Icarus under -gspecify -ginterconnect with the SDF that OpenSTA wrote for it. The period is the mean of 3 cycles after 2, from the rising edges of in1, and is held to the ngspice period of the same run within 10%. The project's goal is 3%.

| ring | corner | ngspice (ps) | Icarus (ps) | error | goal | probe xcut1 rise/fall (ps) | specify (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | 1983.95 | 2153.00 | +8.52% | missed | 28/27 | 99/90 |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | 4135.65 | 4418.00 | +6.83% | missed | 58/79 | 99/90 |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | 2663.11 | 2859.00 | +7.36% | missed | 38/43 | 99/90 |
| lpflow_inputiso0n_1 | ff_n40C_1v95 | 2376.60 | 2504.00 | +5.36% | missed | 79/72 | 156/166 |
| lpflow_inputiso0n_1 | ss_100C_1v60 | 5027.61 | 5218.00 | +3.79% | missed | 166/172 | 156/166 |
| lpflow_inputiso0n_1 | tt_025C_1v80 | 3208.95 | 3345.00 | +4.24% | missed | 103/104 | 156/166 |
| lpflow_inputiso1p_1 | ff_n40C_1v95 | 2551.10 | 2684.00 | +5.21% | missed | 68/113 | 139/234 |
| lpflow_inputiso1p_1 | ss_100C_1v60 | 5499.08 | 5688.00 | +3.44% | missed | 136/287 | 139/234 |
| lpflow_inputiso1p_1 | tt_025C_1v80 | 3476.00 | 3612.00 | +3.91% | missed | 87/168 | 139/234 |
| lpflow_isobufsrc_1 | ff_n40C_1v95 | 2564.45 | 2677.00 | +4.39% | missed | 99/71 | 176/154 |
| lpflow_isobufsrc_1 | ss_100C_1v60 | 5363.12 | 5512.00 | +2.78% | met | 197/169 | 176/154 |
| lpflow_isobufsrc_1 | tt_025C_1v80 | 3452.78 | 3563.00 | +3.19% | missed | 128/102 | 176/154 |
| lpflow_isobufsrc_8 | ff_n40C_1v95 | 2607.67 | 2719.00 | +4.27% | missed | 91/99 | 151/167 |
| lpflow_isobufsrc_8 | ss_100C_1v60 | 5268.50 | 5435.00 | +3.16% | missed | 188/196 | 151/167 |
| lpflow_isobufsrc_8 | tt_025C_1v80 | 3446.76 | 3564.00 | +3.40% | missed | 122/128 | 151/167 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | 3066.24 | 3195.00 | +4.20% | missed | 139/139 | 231/372 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | 6207.26 | 6416.00 | +3.36% | missed | 288/287 | 231/372 |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | 4068.72 | 4209.00 | +3.45% | missed | 189/185 | 231/372 |

Run: `python -m egris.icarus --report reports/icarus.md` at 2a10c5c, 2026-12-21 09:28 UTC.
