rc ramp response, writes wrdata_rc.txt for tests/test_waveform.py (run: ngspice -b wrdata_rc.sp)
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n
linearize
set wr_singlescale
set wr_vecnames
wrdata wrdata_rc.txt v(a) v(b) i(v1)
.endc
.end
