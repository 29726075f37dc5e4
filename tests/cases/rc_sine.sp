rc lowpass driven by a 1 MHz sine
* the rc_sine_file test runs this deck and reads rc_sine.txt
vin in 0 sin(0.8 0.5 1meg)
r1 in out 1k
c1 out 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 6u 0 10n
wrdata rc_sine.txt v(in) v(out)
.endc
.end
