/* egris liberty merge at tt_025C_1v80 of 2 cells */
/* sky130_fd_sc_hd__inv_2: run egris characterise tt_025C_1v80 at 1a2b3c4, 2026-12-19 23:48 UTC */
/* sky130_fd_sc_hd__nand2_1: run egris characterise tt_025C_1v80 at 1a2b3c4, 2026-12-19 23:48 UTC */
library ("egris__tt_025C_1v80") {
}
