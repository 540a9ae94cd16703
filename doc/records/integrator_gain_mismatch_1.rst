Integrator DC gain with mismatch, attempt 1: nominal splits
===========================================================

Change
   Gmb 13, 14.7 and 10 percent over Gmc (integrator gain attempts 1 to 3).

Run
   gmcell bench, nominal, schematic, at each corner.

Figures
   Each split missed 50 at tt or fast before any mismatch (13 percent: 47.3 high and 41.7
   low at fast; 14.7 percent: -743 low at tt; 10 percent: 27.8 and 25.5 at fast).

Why it failed
   The nominal design already misses, so the worst of 16 samples cannot meet 50.
