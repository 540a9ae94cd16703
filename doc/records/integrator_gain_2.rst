Integrator DC gain, attempt 2: Gmb 14.7 percent over Gmc
========================================================

Change
   As attempt 1, with nf_cml's Gmb 14.7 percent wider than its Gmc, aimed at the fast corner.

Run
   gmcell bench, nominal, schematic, at each corner, shared inner rails.

Figures
   ==============  =====  ======  =====
   Mode            slow   tt      fast
   ==============  =====  ======  =====
   High            -100   642     66.2
   Low             -43    -743    55.7
   ==============  =====  ======  =====

Why it failed
   Fast reached 50, but slow went further negative and low mode at tt turned negative too,
   so the nodes' net conductance changed sign inside the corners.
