* quick deck: a 1 ns ramp into 1 kohm and 1 pF crosses 0.5 V near 1.69 ns
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran crossing when v(b)=0.5 rise=1
.end
