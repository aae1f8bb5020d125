/* egris liberty merge at ss_100C_1v60 of 2 cells */
/* sky130_fd_sc_hd__inv_2: run egris characterise ss_100C_1v60 at 1a2b3c4, 2026-12-19 23:48 UTC */
/* sky130_fd_sc_hd__nand2_1: run egris characterise ss_100C_1v60 at 1a2b3c4, 2026-12-19 23:49 UTC */
library ("egris__ss_100C_1v60") {
}
