* sg13g2_a21oi_1 output current with Y forced to 0.6 V, tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
vdd vdd 0 1.2
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 0
vy y 0 0.6
x1 y a1 a2 b1 vdd 0 sg13g2_a21oi_1
.control
foreach state 000 010 100 110 001 011 101
  let a1v = 1.2 * floor($state / 100)
  let a2v = 1.2 * (floor($state / 10) - 10 * floor($state / 100))
  let b1v = 1.2 * ($state - 10 * floor($state / 10))
  alter va1 dc = a1v
  alter va2 dc = a2v
  alter vb1 dc = b1v
  op
  let iy = -i(vy) * 1e6
  echo "state A1A2B1=$state a1=$&a1v a2=$&a2v b1=$&b1v current_into_y_uA=$&iy"
  destroy all
end
.endc
.end
