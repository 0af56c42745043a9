rc step
v1 a 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 0.25n 6n
wrdata rc_step.wrdata v(a) v(b)
.endc
.end
