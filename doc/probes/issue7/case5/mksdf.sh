#!/bin/sh
# gate 200 ps and wire 50 ps at both receivers; delta +100/-10 ps at u2 and +20/-4 ps at u3
mk() {  # name iopath_triple wire_u2_triple wire_u3_triple
cat > $1.sdf <<EOF
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (TIMESCALE 1ps)
 (CELL (CELLTYPE "top") (INSTANCE)
  (DELAY (ABSOLUTE
   (INTERCONNECT u1/X u2/A ($3) ($3))
   (INTERCONNECT u1/X u3/A ($4) ($4)))))
 (CELL (CELLTYPE "sg13g2_buf_8") (INSTANCE u1)
  (DELAY (ABSOLUTE (IOPATH A X ($2) ($2)))))
 (CELL (CELLTYPE "sg13g2_buf_1") (INSTANCE u2)
  (DELAY (ABSOLUTE (IOPATH A X (0:0:0) (0:0:0)))))
 (CELL (CELLTYPE "sg13g2_buf_1") (INSTANCE u3)
  (DELAY (ABSOLUTE (IOPATH A X (0:0:0) (0:0:0)))))
)
EOF
}
mk base 200:200:200 50:50:50 50:50:50
mk both 190:200:300 40:50:150 46:50:70
mk split 200:200:200 40:50:150 46:50:70
