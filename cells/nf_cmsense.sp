* nf_cmsense: resistive common-mode sense across the filter outputs
.subckt nf_cmsense p n vcm

* 62 kOhm each at typical, still above 50 kOhm at the low resistor corner
* The cell has no substrate port, so the resistor body goes to vcm. Its
* capacitance then loads the outputs differentially as it would to vss.
xrp p vcm vcm rppd w=0.5u l=120u b=0
xrn n vcm vcm rppd w=0.5u l=120u b=0
.ends nf_cmsense
