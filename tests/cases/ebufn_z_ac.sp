* Z capacitance of sg13g2_ebufn_2 at tt with the driver off, by AC at 49 bias points from 0 to vdd
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
vdd vdd 0 1.2
vss vss 0 0
v_A A 0 0
v_TE_B TE_B 0 1.2
vz Z 0 dc 0 ac 1
xdut Z A TE_B vdd vss sg13g2_ebufn_2
.control
let bias = vector(49) * 0.025
let cap = vector(49) * 0
let k = 0
while k < 49
  alter vz dc = bias[k]
  ac lin 1 1e6 1e6
  let cap[k] = -imag(i(vz)) / (2 * pi * 1e6)
  destroy all
  let k = k + 1
end
print bias cap
.endc
.end
