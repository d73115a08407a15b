* victim with one triangular dip, peak 180 ps after its quiet 50% crossing
vin in 0 pwl(0 0 680p 0.68 780p 0.58 880p 0.88 1200p 1.2)
r1 in 0 1meg
.tran 0.1p 1.3p
.control
tran 0.1p 1.3n
meas tran first when v(in)=0.6 rise=1
meas tran last when v(in)=0.6 rise=last
.endc
.end
