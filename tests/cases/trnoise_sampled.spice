* trnoise at step T (one clock), sampled once per period at a fixed phase (tests/test_noise.py)
.param tper=390.625n
.option seed=3
Vn a 0 trnoise(1m 390.625n 0 0)
R1 a 0 1k
.control
tran 97.65625n 25.6m 0 97.65625n
linearize v(a)
wrdata a.txt v(a)
.endc
.end
