(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ring_lpflow_clkinvkapwr_2")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "ring_lpflow_clkinvkapwr_2")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT en xgate/A (0.000000:0.000000:0.000000))
    (INTERCONNECT feedback xgate/B (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut1/Y xmux1_1/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut1/Y xmux2_1/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut2/Y xmux1_2/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut2/Y xmux2_2/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut3/Y xmux1_3/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut3/Y xmux2_3/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut4/Y xmux1_4/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut4/Y xmux2_4/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut5/Y xmux1_5/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xcut5/Y xmux2_5/A0 (0.000000:0.000000:0.000000))
    (INTERCONNECT xgate/X xcut1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xgate/X xmux1_1/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xgate/X xmux2_1/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv2_1/Y xinv3_1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv2_2/Y xinv3_2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv2_3/Y xinv3_3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv2_4/Y xinv3_4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv2_5/Y xinv3_5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_1/Y xcut2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_1/Y xmux1_2/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_1/Y xmux2_2/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_2/Y xcut3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_2/Y xmux1_3/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_2/Y xmux2_3/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_3/Y xcut4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_3/Y xmux1_4/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_3/Y xmux2_4/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_4/Y xcut5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_4/Y xmux1_5/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_4/Y xmux2_5/A1 (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv3_5/Y loop (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv4_1/Y xinv5_1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv4_2/Y xinv5_2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv4_3/Y xinv5_3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv4_4/Y xinv5_4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xinv4_5/Y xinv5_5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux1_1/X xinv2_1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux1_2/X xinv2_2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux1_3/X xinv2_3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux1_4/X xinv2_4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux1_5/X xinv2_5/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux2_1/X xinv4_1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux2_2/X xinv4_2/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux2_3/X xinv4_3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux2_4/X xinv4_4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT xmux2_5/X xinv4_5/A (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
  (INSTANCE xcut1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.037578:0.037578:0.037578) (0.043113:0.043113:0.043113))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
  (INSTANCE xcut2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.026232:0.026232:0.026232) (0.034123:0.034123:0.034123))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
  (INSTANCE xcut3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.026232:0.026232:0.026232) (0.034123:0.034123:0.034123))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
  (INSTANCE xcut4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.026232:0.026232:0.026232) (0.034123:0.034123:0.034123))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__lpflow_clkinvkapwr_2")
  (INSTANCE xcut5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.026232:0.026232:0.026232) (0.034123:0.034123:0.034123))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__and2_1")
  (INSTANCE xgate)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.000000:0.000000:0.000000))
    (IOPATH B X (0.122669:0.122669:0.122669) (0.123734:0.123734:0.123734))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv2_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043226:0.043226:0.043226) (0.022636:0.022636:0.022636))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv2_2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043226:0.043226:0.043226) (0.022635:0.022635:0.022635))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv2_3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043226:0.043226:0.043226) (0.022635:0.022635:0.022635))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv2_4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043226:0.043226:0.043226) (0.022635:0.022635:0.022635))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv2_5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043226:0.043226:0.043226) (0.022635:0.022635:0.022635))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv3_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.048308:0.048308:0.048308) (0.028724:0.028724:0.028724))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv3_2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.048308:0.048308:0.048308) (0.028724:0.028724:0.028724))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv3_3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.048308:0.048308:0.048308) (0.028724:0.028724:0.028724))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv3_4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.048308:0.048308:0.048308) (0.028724:0.028724:0.028724))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv3_5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.019097:0.019097:0.019097) (0.014545:0.014545:0.014545))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv4_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043231:0.043231:0.043231) (0.022644:0.022644:0.022644))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv4_2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043233:0.043233:0.043233) (0.022632:0.022632:0.022632))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv4_3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043233:0.043233:0.043233) (0.022632:0.022632:0.022632))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv4_4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043233:0.043233:0.043233) (0.022632:0.022632:0.022632))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv4_5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.043233:0.043233:0.043233) (0.022632:0.022632:0.022632))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv5_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014512:0.014512:0.014512) (0.011386:0.011386:0.011386))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv5_2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014508:0.014508:0.014508) (0.011386:0.011386:0.011386))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv5_3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014508:0.014508:0.014508) (0.011386:0.011386:0.011386))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv5_4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014508:0.014508:0.014508) (0.011386:0.011386:0.011386))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_2")
  (INSTANCE xinv5_5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.014508:0.014508:0.014508) (0.011386:0.011386:0.011386))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux1_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.111297:0.111297:0.111297) (0.216170:0.216170:0.216170))
    (IOPATH A1 X (0.000000:0.000000:0.000000))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux1_2)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.110122:0.110122:0.110122) (0.213274:0.213274:0.213274))
    (IOPATH A1 X (0.000000:0.000000:0.000000))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux1_3)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.110122:0.110122:0.110122) (0.213274:0.213274:0.213274))
    (IOPATH A1 X (0.000000:0.000000:0.000000))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux1_4)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.110122:0.110122:0.110122) (0.213274:0.213274:0.213274))
    (IOPATH A1 X (0.000000:0.000000:0.000000))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux1_5)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.110122:0.110122:0.110122) (0.213274:0.213274:0.213274))
    (IOPATH A1 X (0.000000:0.000000:0.000000))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux2_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.000000:0.000000:0.000000))
    (IOPATH A1 X (0.137620:0.137620:0.137620) (0.222175:0.222175:0.222175))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux2_2)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.000000:0.000000:0.000000))
    (IOPATH A1 X (0.121265:0.121265:0.121265) (0.213265:0.213265:0.213265))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux2_3)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.000000:0.000000:0.000000))
    (IOPATH A1 X (0.121265:0.121265:0.121265) (0.213265:0.213265:0.213265))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux2_4)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.000000:0.000000:0.000000))
    (IOPATH A1 X (0.121265:0.121265:0.121265) (0.213265:0.213265:0.213265))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__mux2_4")
  (INSTANCE xmux2_5)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.000000:0.000000:0.000000))
    (IOPATH A1 X (0.121265:0.121265:0.121265) (0.213265:0.213265:0.213265))
    (COND A0 == 1'b1 && A1 == 1'b0
     (IOPATH S X (0.000000:0.000000:0.000000)))
    (COND A0 == 1'b0 && A1 == 1'b1
     (IOPATH S X (0.000000:0.000000:0.000000)))
   )
  )
 )
)
