Integrator DC gain, attempt 1: Gmb's degeneration length
========================================================

Change
   nf_cml's Gmb resistors (xrdbp_a, xrdbp_b and xrdbn, today 7.5, 7.5 and 15 um) scaled
   together from 0.7 to 1.2 times, everything else as in the present circuit (long partial
   shunts, nf_bias at four times its width). In high mode the shunts short the resistors, so
   only the low and middle modes move.

Run
   gmcell bench, nominal, schematic cells, ``signoff sim signoff/nectunefilter.toml gmcell
   --corner tt,slow,fast --schematic --samples 0`` with the lengths as parameters of a
   scratch copy of nf_cml.

Figures
   Gain in high, low and middle mode at slow, tt and fast. A negative gain is a node whose
   net conductance has changed sign.

   ==========  =====================  =====================  =====================
   Scale       slow                   tt                     fast
   ==========  =====================  =====================  =====================
   0.7         50.7, -20.5, -650      33.7, -17.8, -252      23.5, -18.9, -179
   0.8         50.6, -40.1, 160       33.7, -39.5, 121       23.5, -51.3, 97.1
   0.9         50.5, -281, 79.2       33.6, 444, 54.6        23.4, 95.8, 42.9
   1.0 (kept)  50.4, 63.5, 55.6       33.6, 36.9, 37.4       23.4, 26.9, 29.2
   1.1         50.4, 30.0, 44.4       33.6, 20.2, 29.6       23.4, 16.3, 23.0
   1.2         50.3, 20.3, 37.8       33.6, 14.3, 25.0       23.4, 12.0, 19.4
   ==========  =====================  =====================  =====================

Why it failed
   The high mode does not move, and misses at tt and fast. The low mode needs a scale
   between 0.9 and 1.0, where its net conductance runs from negative at slow to 3.7 percent
   of gm at fast, and the middle mode needs 0.8 or less, where the low mode is negative at
   every corner. One length serves neither mode across the corners, because go over gm moves
   by 2 to 3.5 percent of gm from slow to fast while a gain of 50 leaves a window of 2.
