Design notes
============

Device tables and the choice of L
---------------------------------

scripts/device_tables.py sweeps both sg13_lv devices and the self-biased inverter against L at
tt, ss and ff at -40 and 85 C (build/devtables, plot in doc/device_tables.png). The inverter
at its trip point gives these figures.

========  ==========  ===============  ===================
L (um)    fT tt GHz   fT ss -40 C GHz  gm ss -40 C over tt
========  ==========  ===============  ===================
0.13      16.5        3.9              0.21
0.18      11.3        4.4              0.35
0.25      7.4         3.7              0.45
========  ==========  ===============  ===================

We use L = 0.18 um, the best fT at slow and cold. With a slow-to-typical gm ratio of 0.35, the
typical code-0 target is about 1.45 GHz. The gate capacitance must be read from the AC gate
current, because the PSP operating point's cgg leaves out overlap and fringe (0.36 against
1.6 fF per um at L = 0.13 um).

Failures met and their fixes
----------------------------

Node load overcompensated
   Gmb at 7 and Gmc at 5 of 12 fingers gave a filter DC gain of +2 dB, so the net node
   conductance was negative. Gmb is now 13 percent wider than Gmc (-0.5 dB at tt, -1.0 dB at
   fast, -0.1 dB at slow).

NMOS tail as a current source
   A 16/0.5 um tail sat below threshold at vbn = 0.35 V and fought the PMOS tail, so the
   low-mode common mode moved 160 mV for 30 mV of vbn. A 2/1 um tail works in triode at vbn of
   0.55 to 0.75 V.

Over-damped response
   The ideal damping factors 1.848 and 0.765 gave 19.8 dB at twice cutoff in high mode, code
   15, since every node's own conductance adds to Gd. They are now 1.77 and 0.68.

Low-mode cutoff at fast
   With Iref = 5.0 uA the code-15 cutoff read 25.02 MHz at fast, 27 C. The nf_bias resistor went
   from 35 to 39 um, and the cutoff is 22.6 MHz (ac bench, fast, 85 C).

Reference tap in mission mode
   The reference tap drew 2.6 mA with test_en low and had open gates. nf_ctrl now gives it its
   own rhi and rhi_b (mode and test_en), so it idles on its low-mode tails, and an nf_cmsense
   holds refp and refn at vcmref. Core power went from 23.9 to 21.2 mW (power bench, tt, refp
   and refn open).

Open
----

Supply rejection misses at one of 16 samples at tt (28.7 dB) and at four of 32 at slow and
fast (22.8 dB at slow). The device area has not been budgeted against the supply ripple yet.
The integrator DC gain reads 42.5 at tt and 25 at fast against a budget of 50. At typical the
high-mode code-15 cutoff (229 MHz) lies above the low-mode code-0 cutoff (122 MHz), so the
32 settings leave a gap that a larger capacitance ratio would close.
