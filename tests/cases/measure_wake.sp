* Known wake-up: pd falls at 100.5 us, fs_m falls at 250.5 us, out rises to
* V_DC = 0.9 V through tau = 40 us from 100.505 us and enters the 5 mV band at
* 100.505 us + 40 us * ln(0.9 / 5m) = 308.22 us, so wakeup_us = 207.72.
* A 100 uV tissue step at 600 us moves out by 112 x (40.98 dB).
vpd pd 0 pwl(0 1.8 100u 1.8 101u 0)
vfs fs_m 0 pwl(0 0 101u 0 102u 1.8 250u 1.8 251u 0)
vsrc src 0 pwl(0 0 100.5u 0 100.51u 0.9)
r1 src rc 40k
c1 rc 0 1n
vtis tis 0 pwl(0 0 600u 0 600.1u 100u)
eout out rc tis 0 112
.control
set wr_singlescale
set wr_vecnames
tran 0.2u 800u 0 0.2u
wrdata wake.dat v(pd) v(fs_m) v(out)
.endc
.end
