* nf_pad: tester-side load of one test pad, for the benches only
.subckt nf_pad pad vddt vss

* ESD pair, the kit's 2 kV diodes
xesd_up vddt pad vss diodevdd_2kv
xesd_dn vddt pad vss diodevss_2kv

* The kit's bondpad model is empty, so the pad is the 150 fF pad load of the architecture (Blocks).
cpad pad vss 150f
.ends nf_pad
