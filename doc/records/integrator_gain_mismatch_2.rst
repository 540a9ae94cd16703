Integrator DC gain with mismatch, attempt 2: Gmb 9 percent over, schematic
==========================================================================

Change
   nf_cml's Gmb 9 percent wider than its Gmc, every node positive at every corner.

Run
   gmcell bench, 16 fixed-seed mismatch samples at slow, schematic
   (``signoff sim signoff/nectunefilter.toml gmcell --corner slow``).

Figures
   Worst of 16: 31.5 in high mode and -110 in low mode.

Why it failed
   Gmb and Gmc mismatch moves the net node conductance by more than the 0 to 2 percent of
   gm that a gain of 50 allows.
