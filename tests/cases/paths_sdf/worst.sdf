(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "six")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__xnor2_1")
  (INSTANCE _00_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.159959::0.159959) (0.154366::0.154366))
    (IOPATH A Y (0.218076::0.218076) (0.107969::0.107969))
    (IOPATH B Y (0.147001::0.147001) (0.141512::0.141512))
    (IOPATH B Y (0.195289::0.195289) (0.086331::0.086331))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__a2bb2oi_1")
  (INSTANCE _04_)
  (DELAY
   (ABSOLUTE
    (IOPATH A1_N Y (0.418527::0.443603) (0.233583::0.236909))
    (IOPATH A2_N Y (0.413160::0.433861) (0.220388::0.223853))
    (IOPATH B1 Y (0.399761::0.407743) (0.186179::0.186443))
    (IOPATH B2 Y (0.384743::0.392298) (0.191665::0.191985))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__inv_8")
  (INSTANCE _05_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.095378::0.118514) (0.085937::0.086446))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__dfrtp_1")
  (INSTANCE _18_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.373166::0.373166) (0.412866::0.412866))
    (IOPATH RESET_B Q () (0.000000::0.000000))
   )
  )
  (TIMINGCHECK
    (REMOVAL (posedge RESET_B) (posedge CLK) (0.323925::0.323925))
    (RECOVERY (posedge RESET_B) (posedge CLK) (-0.214863::-0.214863))
    (HOLD (posedge D) (posedge CLK) (-0.012402::-0.055559))
    (HOLD (negedge D) (posedge CLK) (-0.001834::-0.039171))
    (SETUP (posedge D) (posedge CLK) (0.042739::0.087181))
    (SETUP (negedge D) (posedge CLK) (0.063874::0.101811))
    (WIDTH (posedge CLK) (0.177295::0.177295))
    (WIDTH (negedge CLK) (0.264551::0.264551))
    (WIDTH (negedge RESET_B) (0.355029::0.355029))
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__einvp_2")
  (INSTANCE drive0)
  (DELAY
   (ABSOLUTE
    (IOPATH A Z (0.155982::0.156812) (0.062179::0.065662))
    (IOPATH TE Z (0.189840::0.189840) (0.061801::0.061801))
   )
  )
 )
)
