* sg13g2_dfrbp_1 storing 1, RESET_B ramped down over 1 us, CLK=0, D=1, tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
vdd vdd 0 1.2
vclk clk 0 pwl(0 0 2n 0 2.05n 1.2 4n 1.2 4.05n 0)
vd d 0 pwl(0 1.2 )
vrst rst 0 pwl(0 1.2 10n 1.2 1010n 0 1020n 0)
x1 q qn clk d rst vdd 0 sg13g2_dfrbp_1
.tran 10p 1020n 0 0.1n
.meas tran q_stored find v(q) at=9n
.meas tran t_flip when v(q)=0.6 fall=1
.meas tran rst_level find v(rst) when v(q)=0.6 fall=1
.end
