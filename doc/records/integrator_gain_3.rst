Integrator DC gain, attempt 3: Gmb 10 percent over Gmc
======================================================

Change
   As attempt 1, with nf_cml's Gmb 10 percent wider than its Gmc, aimed at a positive net
   conductance at every corner.

Run
   gmcell bench, nominal, schematic, at each corner, shared inner rails.

Figures
   ==============  =====  ======  =====
   Mode            slow   tt      fast
   ==============  =====  ======  =====
   High            80     43.4    27.8
   Low             9591   47.4    25.5
   ==============  =====  ======  =====

Why it failed
   Every node stayed positive, but tt and fast fell below 50. A gain of 50 leaves a window of
   0 to 2 percent of gm for the net conductance, narrower than the 2 percent by which go over
   gm moves across the corners, so no single Gmb ratio meets 50 at every corner. The design
   keeps 9 percent (Integrator DC gain in the design notes).
