RC low-pass with an ac sweep and a transient, written as binary and ascii raw files
* 1 kOhm and 159.155 pF put the pole at 1 MHz
vin in 0 dc 0 ac 1 sin(0 0.1 1meg)
r1 in out 1k
c1 out 0 159.155p

.control
set num_threads=1

ac dec 20 10k 100meg
write rc_binary.raw frequency v(out) v(in)
set filetype=ascii
write rc_ascii.raw frequency v(out) v(in)

* the transient is appended to both files as a second plot
tran 50n 2u 0 50n
set appendwrite
write rc_ascii.raw time v(out) v(in)
set filetype=binary
write rc_binary.raw time v(out) v(in)
.endc
.end
