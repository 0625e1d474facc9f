* A deck whose meas cannot succeed: the node never crosses 5 V.
.include models.inc
V1 a 0 pulse(0 1 1u 1u 1u 10u 20u)
R1 a 0 1k
.control
tran 0.1u 20u
meas tran tcross when v(a)=5 rise=1
.endc
.end
