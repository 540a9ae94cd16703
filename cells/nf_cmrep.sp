* nf_cmrep: high-mode and low-mode replicas of one signal inverter for the common-mode loop
.subckt nf_cmrep vcmref vrep vbp vbn vdd vss

* high-mode replica, a quarter of one signal inverter, finger widths as in nf_gm
xhn vcmref vcmref vss vss sg13_lv_nmos w=6u l=0.4u ng=3
xhp vcmref vcmref vdd vdd sg13_lv_pmos w=16.2u l=0.24u ng=8

* low-mode replica, half of one signal inverter on half of one side's nf_gm tails
xln vrep vrep rn vss sg13_lv_nmos w=12u l=0.4u ng=6
xlp vrep vrep rp vdd sg13_lv_pmos w=32.4u l=0.24u ng=16
xtp rp vbp vdd vdd sg13_lv_pmos w=28u l=0.5u ng=2

* half of a side's triode tail as two unit devices in series, which tracks the
* unit tail better than one narrower or longer device
xtn1 rn vbn t1 vss sg13_lv_nmos w=3u l=1u ng=1
xtn2 t1 vbn vss vss sg13_lv_nmos w=3u l=1u ng=1

* about 1.2 pF on vrep, which puts the loop's crossover at fast and cold well
* below the pole of the zero resistor with the tail gates on vbn
xcr vss vrep vss vss sg13_lv_nmos w=10u l=10u ng=1
.ends nf_cmrep
