Low-mode THD at slow, attempt 2: half as much again tail current and degeneration
=================================================================================

Change
   nf_bias's resistor from 39 to 26 um (Iref 7.1 uA at tt instead of 4.5 uA), so every
   low-mode tail carries 1.5 times its current, and every degeneration resistor of nf_gm,
   nf_cml, nf_cmload, nf_gdq1 and nf_gdq2 1.5 times longer (nf_gm 6.75 um halves and
   13.5 um), which holds the low-mode gm at tt. nf_bias's test buffer reference at 52 um
   (ng=13) and nf_cmamp's tail mirror at 5 um keep those two currents as they were. The
   drawn cells were rebuilt (``make layout``, ``signoff run signoff/nf_core.toml`` SIGNOFF
   PASS); nf_gm grows from 29.8 to 34.3 um wide and nf_cml from 87.3 to 103.8 um.

Run
   ``signoff sim signoff/nectunefilter.toml thd --corner slow`` and ``--corner fast``,
   ``ac --corner slow`` and ``--corner fast``, ``cmstep --corner fast --at temp=-40`` and
   ``model --corner slow``, every drawn cell extracted. The one-cell figures come from the
   scratch bench of attempt 1.

   These runs were made on commit 40bac77. The final circuit differs in low mode only by
   nf_bias's reference at four times its width and current, with every tail current
   unchanged, and its CI run at commit 38c3d30 gives thd_low_corners -38.25 dBc at slow
   against -38.30 dBc on 40bac77.

Figures
   ===============================  ==========  ===========
   Figure                           As drawn    Attempt 2
   ===============================  ==========  ===========
   One cell, slow (dBc)             -43.0       -47.9
   One cell, tt (dBc)               -51.9       -62.6
   One cell, fast (dBc)             -57.5       -68.0
   thd_lo_dbc, slow (dBc)           -38.3       -43.2
   thd_mid_dbc, slow (dBc)          -47.0       -47.4
   thd_dbc, slow (dBc)              -58.0       -58.0
   thd_lo_dbc, fast (dBc)           -52.7       -60.3
   thd_mid_dbc, fast (dBc)          -61.7       -62.4
   thd_dbc, fast (dBc)              -61.7       -61.7
   cutoff_high, slow, 85 C (MHz)    532.2       531.8
   atten_lo0, worst (dB)            23.1        20.9
   tuning_overlap_low, worst (%)    32.7        19.9
   tuning_overlap_mid, worst (%)    21.8        16.6
   cm_ringing, fast, -40 C (%)      14.7        26.6
   dynamic_range_low, slow (dB)     41.9        44.4
   ===============================  ==========  ===========

   The as-drawn figures of cutoff_high, atten_lo0, the overlaps and cm_ringing are the
   fresh-clone CI run's at commit 37d8730. atten_lo0 is worst at fast and 85 C in both. The
   other as-drawn figures come from the same commands at commit 40bac77.

Why it failed
   cm_ringing, a row of the specification, reads 26.6 percent against 20 in low mode at
   code 0. A supply step still kicks the output common mode up by about 17 mV at once, as
   before, but the settled level now moves by only 4.4 mV instead of about 9.5 mV (deck of
   attempt 3), so more of the kick lies past it. The attenuation in low mode at code 0 also
   fell by about 2 dB. That was not analysed further; the longer resistors lower the zero
   that the rails' capacitance makes across the degeneration, which is the likely cause.
