* sg13g2_a21oi_1 B1 arcs in each side state, slew 0.0966 ns (20/80), 23.4 fF, tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param ramp = '0.0966n / 0.6'
vdd vdd 0 1.2
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 pwl(0 1.2 1n 1.2 '1n + ramp' 0 3n 0 '3n + ramp' 1.2)
x1 y a1 a2 b1 vdd 0 sg13g2_a21oi_1
cl y 0 23.4f
.control
foreach side 00 01 10
  let a1v = 1.2 * floor($side / 10)
  let a2v = 1.2 * ($side - 10 * floor($side / 10))
  alter va1 dc = a1v
  alter va2 dc = a2v
  tran 0.5p 5n
  meas tran rise_delay trig v(b1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
  meas tran fall_delay trig v(b1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
  meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
  let rd = rise_delay * 1e12
  let fd = fall_delay * 1e12
  let rs = rise_slew * 1e12
  let fs = fall_slew * 1e12
  echo "side A1A2=$side b1_fall_y_rise_delay_ps=$&rd slew_ps=$&rs b1_rise_y_fall_delay_ps=$&fd slew_ps=$&fs"
  destroy all
end
.endc
.end
