Integrator DC gain, attempt 1: Gmb 13 percent over Gmc
======================================================

Change
   NMOS at 0.4 um and PMOS at 0.24 um in every signal and load inverter, nf_cml's Gmb
   13 percent wider than its Gmc (the first cut's split).

Run
   gmcell bench, nominal, schematic, at each corner
   (``signoff sim signoff/nectunefilter.toml gmcell --corner C``), shared inner rails.

Figures
   ==============  =====  ======  =====
   Mode            slow   tt      fast
   ==============  =====  ======  =====
   High            -287   128     47.3
   Low             -60    195     41.7
   ==============  =====  ======  =====

Why it failed
   The node's net conductance went negative at slow (negative gain) while the gain at fast
   stayed below 50. go over gm moves by about 2 percent of gm from slow to fast, and the Gmb
   excess that cancels go at fast over-cancels it at slow.
