Integrator DC gain with mismatch, attempt 3: Gmb 9 percent over, core extracted
===============================================================================

Change
   As attempt 2, with nf_gm and nf_cap extracted (3 um and 4 um signal fingers).

Run
   ``signoff run signoff/nectunefilter.toml`` at commit 59ad8c2, gmcell bench, 16 samples at
   slow.

Figures
   Worst of 16: 37.6 in high mode and 18.7 in low mode (ranges 37.6 to 67.6 and 18.7 to
   108.8).

Why it failed
   Same cause as attempt 2. Every finger of the drawn cell draws its own offsets, which
   narrows the spread a little, but not to within the window.
