* enable delay of sg13g2_ebufn_2 against the length of the hold on Z (tt, A=1, TE_B 1.107 ns 20/80, 9.08 fF)

* MODELS
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* SUPPLIES
vdd vdd 0 1.2
vss vss 0 0

* SIDE INPUTS
v_A A 0 1.2

* INPUT RAMP
vin TE_B 0 pwl(0 0 1 0)

* CELL
xdut Z A TE_B vdd vss sg13g2_ebufn_2

* OUTPUT LOAD
cload Z 0 1f

* OUTPUT HOLD
vhold zhold 0 0
vhctl hctl 0 pwl(0 1 1 1)
shold Z zhold hctl 0 ufx_hold
.model ufx_hold sw vt=0.5 vh=0.2 ron=1 roff=1e12

* ANALYSES
* Each edge is its own transient from the DC state, because an internal stack node that has
* not settled after one edge moves the delay of the next.
.control
alter cload = 9.0774e-15
alter @vhold[dc] = 0
alter @vhctl[pwl] = [ 0 0 1e-11 0 1.1e-11 1 1.09e-10 1 1.1e-10 0 4.21e-09 0 ]
alter @vin[pwl] = [ 0 1.2 2.1e-10 1.2 2.0559e-09 0 4.21e-09 0 ]
tran 1e-12 4.21e-09 0 4e-12
meas tran hold_0p1ns trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 td=2.1e-10 rise=1
destroy all
alter @vhctl[pwl] = [ 0 0 1e-11 0 1.1e-11 1 5.09e-10 1 5.1e-10 0 4.61e-09 0 ]
alter @vin[pwl] = [ 0 1.2 6.1e-10 1.2 2.4559e-09 0 4.61e-09 0 ]
tran 1e-12 4.61e-09 0 4e-12
meas tran hold_0p5ns trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 td=6.1e-10 rise=1
destroy all
alter @vhctl[pwl] = [ 0 0 1e-11 0 1.1e-11 1 1.009e-09 1 1.01e-09 0 5.11e-09 0 ]
alter @vin[pwl] = [ 0 1.2 1.11e-09 1.2 2.9559e-09 0 5.11e-09 0 ]
tran 1e-12 5.11e-09 0 4e-12
meas tran hold_1ns trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 td=1.11e-09 rise=1
destroy all
alter @vhctl[pwl] = [ 0 0 1e-11 0 1.1e-11 1 2.009e-09 1 2.01e-09 0 6.11e-09 0 ]
alter @vin[pwl] = [ 0 1.2 2.11e-09 1.2 3.9559e-09 0 6.11e-09 0 ]
tran 1e-12 6.11e-09 0 4e-12
meas tran hold_2ns trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 td=2.11e-09 rise=1
destroy all
alter @vhctl[pwl] = [ 0 0 1e-11 0 1.1e-11 1 4.009e-09 1 4.01e-09 0 8.11e-09 0 ]
alter @vin[pwl] = [ 0 1.2 4.11e-09 1.2 5.9559e-09 0 8.11e-09 0 ]
tran 1e-12 8.11e-09 0 4e-12
meas tran hold_4ns trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 td=4.11e-09 rise=1
destroy all
* held through the operating point
alter @vhctl[pwl] = [ 0 1 2.01e-09 1 2.011e-09 0 6.111e-09 0 ]
alter @vin[pwl] = [ 0 1.2 2.111e-09 1.2 3.9569e-09 0 6.111e-09 0 ]
tran 1e-12 6.111e-09 0 4e-12
meas tran hold_dc trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 td=2.111e-09 rise=1
destroy all
.endc
.end
