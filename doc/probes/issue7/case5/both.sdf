(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (TIMESCALE 1ps)
 (CELL (CELLTYPE "top") (INSTANCE)
  (DELAY (ABSOLUTE
   (INTERCONNECT u1/X u2/A (40:50:150) (40:50:150))
   (INTERCONNECT u1/X u3/A (46:50:70) (46:50:70)))))
 (CELL (CELLTYPE "sg13g2_buf_8") (INSTANCE u1)
  (DELAY (ABSOLUTE (IOPATH A X (190:200:300) (190:200:300)))))
 (CELL (CELLTYPE "sg13g2_buf_1") (INSTANCE u2)
  (DELAY (ABSOLUTE (IOPATH A X (0:0:0) (0:0:0)))))
 (CELL (CELLTYPE "sg13g2_buf_1") (INSTANCE u3)
  (DELAY (ABSOLUTE (IOPATH A X (0:0:0) (0:0:0)))))
)
