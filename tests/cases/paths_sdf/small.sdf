(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "small")
 (DIVIDER /)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "small")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u1/A (0.000::0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_1")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (10.5:11.25:12.0) (20.125::21.5))
    (IOPATH A Y (30.0::31.0) (5.0::6.0))
    (IOPATH B Y (7.5) ())
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfrtp_1")
  (INSTANCE reg\[0\])
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLK) Q (300.0::310.0) (320.0::330.0))
   )
  )
  (TIMINGCHECK
    (HOLD (posedge D) (posedge CLK) (-12.0::-55.5))
    (SETUP (negedge D) (posedge CLK) (63.8::101.8))
    (WIDTH (posedge CLK) (177.3::177.3))
  )
 )
)
