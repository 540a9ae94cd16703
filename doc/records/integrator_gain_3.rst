Integrator DC gain, attempt 3: Gmb's excess set in each mode, with mismatch
===========================================================================

Change
   nf_cml's Gmb excess set apart in each mode, from attempts 1 and 2 and a sweep of the
   middle mode's partial shunts: Gmb NMOS 17.2 um and PMOS 26.8 um (high mode), Gmb's NMOS
   resistor 7 um and PMOS resistor halves 13.5 um (low mode), Gmb's partial shunts 4.5 um NMOS
   and 5 um PMOS (middle mode). Everything else as in the present circuit.

Run
   gmcell bench, schematic cells, ``signoff sim signoff/nectunefilter.toml gmcell --corner
   tt,slow,fast --schematic --samples 0`` and ``--corner slow --schematic --samples 16``,
   with the sizes as parameters of a scratch copy of nf_cml. Then nf_cml drawn with these
   sizes (make layout) and ``signoff sim signoff/nectunefilter.toml ac --corner slow --at
   temp=-40`` and ``--corner fast --at temp=85``, every drawn cell extracted.

Figures
   Nominal gain in high, low and middle mode: 344, 314 and 56.6 at slow, 932, 341 and 125 at
   tt, 74.9, 103 and 93.5 at fast. Every nominal row is met.

   16 samples at slow (the mismatch rows):

   ======  ===============  =====================================  ==============
   Mode    Gain range       Net conductance over gm (percent)      Samples below 50
   ======  ===============  =====================================  ==============
   High    33.9 to 145      0.69 to 2.95                           5
   Low     14.6 to 192      0.52 to 6.87                           13
   Middle  19.5 to 80.7     1.24 to 5.13                           12
   ======  ===============  =====================================  ==============

   In the filter, peak_hi0 rises to 0.998 dB at slow and -40 C, against 0.62 dB on the present
   circuit in the same run with the kept nf_cml (limit 1), and atten_hi0 to 25.6 dB at fast
   and 85 C, against 24.1 dB in the CI run at commit 37d8730.

Why it failed
   The low-mode mismatch row needs every sample's net conductance between 0 and 2 percent of
   gm. The 16 samples spread over 6.4 percent in low mode here (2.3 and 3.9 percent in high
   and middle mode), and over 3.0 percent in low mode on the present circuit's extracted cells
   (1.37 to 4.34 percent, CI run at commit 38c3d30), wider than that window, so no setting of
   the Gmb excess meets it. Only larger Gmb and Gmc devices would narrow the spread, and their
   capacitance lands on the nodes that set cutoff_high, the binding row with the least
   margin. The extracted cells spread less in high and middle mode (1.32 and 1.19 percent in
   the same CI run), so those two mismatch rows are not out of reach.

   The nominal rows are met by this setting, but the higher DC gain raises each biquad's Q,
   which takes the high-mode peaking at slow to within 0.002 dB of its limit. nf_gdq1 and
   nf_gdq2 would have to be retuned with it, which has not been done, so the present circuit
   keeps the 9 percent excess and the nominal rows stay pending.
