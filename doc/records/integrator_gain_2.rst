Integrator DC gain, attempt 2: Gmb's excess split between NMOS and PMOS
=======================================================================

Change
   nf_cml's Gmb NMOS (today 12.26 um, 9 percent over Gmc's 11.25 um) and PMOS (today 33.1 um,
   9 percent over 30.38 um) set apart, NMOS 12.26 to 17.2 um against PMOS 26.8 to 33.1 um,
   everything else as in the present circuit.

Run
   gmcell bench, nominal, schematic cells, ``signoff sim signoff/nectunefilter.toml gmcell
   --corner tt,slow,fast --schematic --samples 0`` with the widths as parameters of a scratch
   copy of nf_cml.

Figures
   Gain in high, low and middle mode at slow, tt and fast.

   ===============  ====================  ====================  ====================
   NMOS, PMOS (um)  slow                  tt                    fast
   ===============  ====================  ====================  ====================
   12.26, 33.1      50.4, 63.5, 55.6      33.6, 36.9, 37.4      23.4, 26.9, 29.2
   12.26, 26.8      12.9, 42.1, 28.9      12.5, 28.3, 26.1      11.0, 22.0, 22.1
   14.6, 30.38      147, 198, -683        87.3, 45.1, 72.4      41.2, 29.5, 38.3
   14.6, 33.1       -54.1, 532, -123      -94.8, 52.8, 108      325, 32.6, 45.7
   17.2, 26.8       366, -333, -58.5      990, 50.7, 230        74.4, 30.4, 46.8
   17.2, 30.38      -29.5, -128, -37.0    -32.7, 67.5, -427     -59.6, 35.7, 66.5
   ===============  ====================  ====================  ====================

Why it failed
   Taking the excess on the NMOS side, whose go over gm at 0.4 um moves less over the corners
   than the PMOS's at 0.24 um, narrows the high mode's spread of net conductance from 2.3 to
   1.1 percent of gm, and 17.2 um against 26.8 um meets the high-mode row at every corner
   (366, 990 and 74.4). The same widths act in every mode, though, and leave the low mode
   negative at slow and the middle mode negative at slow and short at fast.
