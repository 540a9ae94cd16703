Sine at 125 MHz with a third harmonic 40 dB down, for the THD measurement
* two sources in series, the second at 1 percent of the first
v1 a 0 dc 0.6 sin(0 0.075 125meg)
v3 out a dc 0 sin(0 0.00075 375meg)
r1 out 0 1k

.control
set num_threads=1
tran 10p 100n 0 50p
write third_harmonic.raw time v(out)
.endc
.end
