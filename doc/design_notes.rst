Design notes
============

Device tables and the choice of L
---------------------------------

scripts/device_tables.py sweeps both sg13_lv devices and the self-biased inverter against L at
tt, ss and ff at -40 and 85 C (written to build/devtables with its plot, which is not
committed). The inverter at its trip point, both devices at one L, gives these figures.

========  ==========  ===============  ===================
L (um)    fT tt GHz   fT ss -40 C GHz  gm ss -40 C over tt
========  ==========  ===============  ===================
0.13      16.5        3.9              0.21
0.18      11.3        4.4              0.35
0.25      7.4         3.7              0.45
========  ==========  ===============  ===================

The first cut used L = 0.18 um for both devices. The gate capacitance must be read from the
AC gate current, because the PSP operating point's cgg leaves out overlap and fringe (0.36
against 1.6 fF per um at L = 0.13 um).

Taken one device at a time, the table hides a strong reverse short-channel effect. A 10 um
device at mid-rail (Vgs 0.54 V, ss, -40 C) carries this much current per um of width.

========  ===========  ===========
L (um)    NMOS uA/um   PMOS uA/um
========  ===========  ===========
0.13      4.2          1.11
0.18      9.6          1.55
0.24      14.4         1.62
0.30      16.8         1.55
0.40      17.9         1.39
0.50      17.6         1.23
========  ===========  ===========

At slow and cold the NMOS gains almost a factor of two of current, and so of overdrive, by
going from 0.18 to 0.4 um, while the PMOS peaks at 0.24 um. The signal inverters, the node
loads, the damping loads and the replicas now use NMOS at 0.4 um and PMOS at 0.24 um with
the first cut's widths. This is what closed supply rejection (next section), and it raised
the slow-corner cutoff as well.

Supply rejection
----------------

The psrr bench puts 20 mV at 10 MHz on vdd behind 0.5 Ohm, in high mode at code 0, with the
inputs driven from a 50 Ohm source at a fixed vdd/2. The row holds the worst of 16 fixed-seed
mismatch samples at every corner.

Where the ripple turns differential
   scripts/psrr_offsets.py (``make psrr-offsets``, outside CI) puts a 1 mV delvto on one
   signal device at a time in the slow-corner psrr deck, reads the differential output
   ripple, and weights each device by its Pelgrom sigma from the kit's mismatch library
   (3.9 mV um for NMOS, 2.2 mV um for PMOS). nf_cap's switches, which are off at code 0, are
   left out, and so are the main shunts outside high mode. One run stands for each group of
   parallel fingers in the extracted cells, and ``MODE=middle`` or ``MODE=low`` sets the mode
   pins. Length and mobility mismatch are not in the table. For the first cut at
   slow it gave the shares below, 34.6 dB for the Vt-driven ripple at one sigma.

   ================  ======  ======  =======
   Instance          NMOS %  PMOS %  Total %
   ================  ======  ======  =======
   biquad 1, xg1     19.2    2.2     21.4
   biquad 1, xl2     15.9    1.7     17.5
   biquad 1, xg3     14.1    2.6     16.7
   biquad 1, xgd     8.3     1.5     9.8
   biquad 2, xl1     5.5     0.9     6.4
   biquad 1, xl1     4.7     0.9     5.5
   biquad 2, xg4     3.9     0.5     4.3
   biquad 2, xgd     3.7     0.5     4.2
   biquad 1, xg4     3.8     0.4     4.1
   biquad 2, xg1     3.5     0.4     4.0
   biquad 2, xg3     2.7     0.4     3.1
   biquad 2, xl2     2.6     0.3     2.9
   output tap        0.0     0.0     0.0
   all               87.7    12.3    100
   ================  ======  ======  =======

   NMOS offsets make 88 percent of the variance, and biquad 1 makes 75 percent. The cause is
   the input transconductor. Its gates sit at the source's fixed common mode, so its PMOS sees
   the whole ripple on Vsg and pushes it into V1 of biquad 1 as common-mode current. Inside
   the filter every node's common mode follows about half the supply and the inverters stay
   balanced, but this extra common-mode ripple at V1, and from there at V2, meets every
   NMOS gm mismatch on the way. A scratch run with 10 mV of ripple on the input common-mode
   source (following vdd/2) lifted the slow-corner figure from 23.2 to 39.1 dB worst of 16,
   which confirms it. That source is part of the row's definition and stays fixed.

   The same run on the kept design (below) gives 41.6 dB at one sigma. The input
   transconductor of biquad 1 is now a third of the variance (its NMOS 28 percent), the V2
   load and the V1-to-V2 transconductor of biquad 1 13 percent each, and NMOS offsets 82
   percent in all.

Attempts, each with psrr at slow (worst and rms of the 16 samples), the high-mode code-0
cutoff at slow and -40 C and the core power at tt, all on the schematic
(``signoff sim signoff/nectunefilter.toml psrr --corner slow``, ``ac``, ``power``):

===============================================  ===========  =====  ======  =========
Design                                           psrr worst   rms    fc MHz  power mW
===============================================  ===========  =====  ======  =========
First cut, NMOS and PMOS at 0.18 um              23.2         31.2   556     21.2
A second nf_cml on V1 of biquad 1                26.6         33.8   n/r     n/r
NMOS 0.24 um, width 1.33 times                   25.4         33.0   729     26.5
NMOS 0.24 um, same width                         25.3         32.6   641     23.0
NMOS 0.3 um, same width                          27.0         33.8   666     23.4
NMOS 0.4 um, same width                          28.1         35.3   654     22.9
NMOS 0.4 um, PMOS 0.24 um                        28.8         35.8   600     21.2
NMOS 0.4 um, PMOS 0.18 um at 1.2 times width     28.5         35.7   671     24.4
NMOS 0.4 um, PMOS 0.24 um, nf_cmload on V1       30.9         38.1   600     22.5
===============================================  ===========  =====  ======  =========

(n/r: not run.) NMOS at 0.5 um lost the slow operating point, because the node loads then
over-cancelled the lower output conductance (see the integrator gain below). NMOS at 0.4 um
with 1.25 times the width and PMOS at 1.1 times did the same.

The design keeps NMOS 0.4 um, PMOS 0.24 um and a common-mode-only load, nf_cmload, on V1
of biquad 1. nf_cmload holds two self-connected and two cross-coupled inverters of equal
size, so it doubles the common-mode conductance at V1 while its differential conductances
cancel. A second nf_cml there gave the same rejection but raised the high-mode peaking at
slow to 0.96 dB, since its Gmb excess takes damping away. With the node loads at 9 percent
(below) the schematic gives 31.1, 36.3 and 37.1 dB worst of 16 at slow, tt and fast. The
row is met at every corner. With nf_gm and nf_cap extracted, where every finger draws its
own mismatch, the CI run with 2 um fingers gave 33.6, 40.6 and 41.1 dB. With the present
3 um and 4 um fingers (Layout) the CI run at commit b7a4bc5 gives 34.4, 36.4 and 37.0 dB at
slow, tt and fast, so the design aim of 33 dB holds at every corner there, while the
schematic misses it at slow by 1.9 dB. The worst of 16 at tt and fast fell by about 4 dB
against the run with 2 um fingers; every device draws new offsets when the finger count
changes, and with 16 samples that was not told apart from a change of the design.

The slow-corner psrr deck of sample 14 lost its operating point (NaN in every node) once the
nf_cap pull-ups changed the random draws. A 1e13 Ohm rshunt in the configuration's spice
options (0.1 pA per volt on every node) fixed it, and it fixed the same failure at ss and
-40 C in the ac runs at -50 mV input common mode and with bcs passives.

After the base capacitor was split, samples 9 and 10 at slow failed again: every gmin and
source step failed, and the solver named the ESD diode of a pad as the trouble. The same
decks converged with the pads' ESD diodes taken out, or with a relative pivot threshold
(pivrel) of 1e-2 instead of 1e-3, so the sparse solver was choosing poor pivots among the
pads' diodes and the 1e13 Ohm shunts. pivrel=1e-2 is now in the spice options; it moves the
psrr of those samples by less than 0.001 dB against the runs that converged without it (45.44
and 48.75 dB).

Supply rejection in the middle and low modes
--------------------------------------------

The psrr bench runs the three modes one after the other on the same mismatch sample, each at
code 0 with its own operating point, so psrr_db keeps its meaning and psrr_mid_db and
psrr_lo_db come from the same draws. The rows psrr_mid and psrr_low hold them to the locked
row's 30 dB, worst of 16 fixed-seed samples at every corner.

In middle mode each inner rail returns to its supply through its partial shunt alone. The
partial shunts were single 0.13 um fingers (1.84/0.13 um NMOS and 4/0.13 um PMOS in nf_gm),
about 8 mV of threshold sigma for the NMOS, so a mismatch between the two sides' partial
shunts turned supply ripple into a differential output. The offset table in middle mode at
slow (``make psrr-offsets MODE=middle``) put 57 percent of the Vt-driven variance on the
partial shunts, 52 percent on the NMOS ones alone, with the largest groups in biquad 1's xg3
and input transconductor xg1 (commit ead3c35, Vt-driven ripple 41.9 dB below the supply's at
one sigma).

The partial shunts are now long devices at the on-resistance that the 0.13 um switches had at
tt, so the middle mode keeps its gm there. In nf_gm the NMOS is 6/0.8 um (20 times the gate
area) and the PMOS 15.5/0.52 um (15 times), and every load cell scales them as it scaled the
old ones. A scratch deck of single devices (0.15 V across the switch, gate at the supply, each
corner at its own supply and temperature) gave these on-resistances in Ohm.

=================  =====  =====  =====  ===========
Device             tt     slow   fast   fast, -40 C
=================  =====  =====  =====  ===========
NMOS 1.84/0.13 um  432    583    402    324
NMOS 6/0.8 um      437    377    501    282
PMOS 4/0.13 um     560    745    419    366
PMOS 14.9/0.52 um  584    606    553    424
=================  =====  =====  =====  ===========

The PMOS was then widened to 15.5 um, about 560 Ohm by scaling. The long devices follow the
corners less than the short ones, whose threshold rises most at slow and cold, so the middle
mode now runs relatively faster at slow and slower at fast and hot. With them the partial
shunts make 1.5 percent of the middle-mode variance, and nf_cmload's four NMOS on V1 of
biquad 1 lead (35 percent), as in high mode (commit e90861a, 44.6 dB at one sigma).

Supply rejection in dB, worst of 16 samples with the sample that gave it, every drawn cell
extracted (``signoff sim signoff/nectunefilter.toml psrr --corner C``; before at commit
aad948c for tt, and the independent run on commit 40bac77 quoted in the design review for
slow and fast; after at commit e90861a):

======  ======  ==================  =================
Mode    Corner  Before              After
======  ======  ==================  =================
high    tt      41.46 (sample 10)   40.76 (sample 5)
high    slow    35.1                34.18 (sample 9)
high    fast    45.1                41.76 (sample 5)
middle  tt      27.70 (sample 9)    42.60 (sample 13)
middle  slow    30.8 (sample 9)     36.82 (sample 9)
middle  fast    25.3 (sample 9)     44.54 (sample 10)
low     tt      42.57 (sample 11)   46.29 (sample 6)
low     slow    37.5                35.90 (sample 6)
low     fast    46.2                50.34 (sample 14)
======  ======  ==================  =================

Every mode now holds the design aim of 33 dB at every corner. The high and low modes moved by
up to 3.4 dB either way, which is the change of the random draws: the extracted cells have
more devices, so every device draws new offsets. The overlaps of the modes stay wide (27.8
percent low over middle at fast and -40 C, 17.4 percent middle over high at fast and 85 C,
``signoff sim ... ac --corner C`` at e90861a), every locked ac row holds in the same runs, and
cm_ringing reads 14.97 percent at fast and -40 C. The cells grow in width only (nf_gm 29.82
to 33.38 um, nf_cml 87.28 to 94.40 um), and nf_ctrl's part-line buffers grow with the larger
gates (part1_b about 1.5 pF on a buf_8).

Integrator DC gain
------------------

The node's differential conductance is go + gmc - gmb, so the Gmb excess must cancel most
of go without passing it. The gmcell bench prints the signed gain, which must be positive.
Attempts (gmcell bench, nominal, high and low mode):

==========================================  ==========  ==========  ==========
Design                                      slow        tt          fast
==========================================  ==========  ==========  ==========
First cut, 0.18 um, Gmb 13 percent over     173, -85    42.5, 43.8  24.7, 19.0
0.4/0.24 um, Gmb 13 percent over            -287, -60   128, 195    47.3, 41.7
0.4/0.24 um, Gmb 14.7 percent over          -100, -43   642, -743   66.2, 55.7
0.4/0.24 um, Gmb 10 percent over            80, 9591    43.4, 47.4  27.8, 25.5
0.4/0.24 um, Gmb 9 percent over (kept)      57.1, 182   35.8, 38.1  24.6, 22.7
Kept, nf_gm extracted, 3/4 um fingers       53.6, 46.8  35.0, 37.3  24.2, 22.3
==========================================  ==========  ==========  ==========

go over gm moves by about 2 percent of gm from slow to fast, since weak inversion at slow
and cold gives a far higher intrinsic gain than strong inversion at fast and hot. A gain of
50 needs the net conductance between 0 and 2 percent of gm at every corner, so one Gmb
ratio cannot meet both ends. With mismatch at slow (16 samples) the spread is wider again:
Gmb at 9 percent gives 31.5 to 81 in high mode and -110 to 43 in low mode on the schematic,
and 37.6 to 67.6 and 18.7 to 108.8 with nf_gm and nf_cap extracted (last row of the table,
``signoff run`` at commit 59ad8c2; in the extracted cell only nf_gm's own devices and wiring
change, while the node loads stay on their schematics). The kept sizing
holds every node's nominal net conductance positive at every corner, as the architecture
asks, and the four integrator-gain rows stay in signoff/pending. The filter's own loops
tolerate a slightly negative node (Gd keeps biquad 1 stable and Gm3 Gm4 biquad 2), and every
attenuation row holds at least 21.7 dB at every corner (ac bench of the same run).


The split above was chosen on earlier circuits. On the present circuit (long partial shunts,
degenerated low mode) three attempts are recorded in doc/records/integrator_gain_1.rst to
integrator_gain_3.rst. Gmb's resistors alone move the low and middle modes but need
different lengths for each. Taking Gmb's excess on its NMOS side, whose go over gm at 0.4 um
moves less over the corners than the PMOS's at 0.24 um, narrows the high mode's spread from
2.3 to 1.1 percent of gm. With the excess set in each mode (Gmb 17.2 um NMOS and 26.8 um PMOS,
its resistors 7 um NMOS and 13.5 um PMOS halves, its partial shunts 4.5 and 5 um) every
nominal row is met, 56.6 worst in middle mode at slow (schematic cells). Two things keep it
out of the drawn cell. The higher gain raises each biquad's Q, and peak_hi0 at slow and -40 C
rose to 0.998 dB (limit 1) with that nf_cml drawn, so nf_gdq1 and nf_gdq2 must be retuned
with it. With mismatch, the extracted cells of the present circuit spread the net
conductance over 1.32, 2.97 and 1.19 percent of gm in high, low and middle mode (16 samples
at slow, CI run at commit 38c3d30). The low mode's spread is wider than the 2 percent window,
so integrator_gain_low_mismatch is out of reach for any setting of the excess. The high and
middle modes fit inside it, and those two rows wait for the same retune.

Low-mode tails
--------------

The PMOS tails (32/1 um at about 35 uA) needed about 0.15 V but low mode leaves them about
0.1 V at slow and cold, so low-mode gm followed the supply there. Every PMOS on vbp is now
twice as wide (tails 64/1 um, reference devices likewise, so every current is unchanged).
Four times the width took cm_ringing at fast and -40 C to 22.9 percent (limit 20), because
the larger drain capacitance on the inner rail slowed the low-mode common mode after a
supply step, and twice gives 17.7 percent. fc_lo15 at slow and -40 C now reads 14.86, 15.06
and 15.21 MHz at 1.06, 1.08 and 1.10 V (``signoff sim ... ac --corner slow --at vdd=V --at
temp=-40``, schematic), and it moves 3.1 percent from -40 to 85 C at slow, against 6.9
percent before.

nf_cap off state
----------------

The switch nodes of a bit that is off (x_k and y_k) are held by leakage alone. They sit at
vss, the level that the on state holds them at, so a code change moves no switch node. The
off bit's pull-downs and the switch junctions leak to vss and keep them there.

An earlier revision leaked the off nodes up to vdd through eight always-off PMOS (1/0.13 um,
gate at vdd), so that the switch junctions stayed reverse-biased. That raised cap_ratio at
tt, 27 C from 6.310 to 6.366 and fc_hi0 from 1451 to 1464 MHz on the schematic. Every code
change then swung the nodes through the whole supply, which low mode took more than a
microsecond to recover from (next section), so the PMOS were removed. With the nodes at vss,
the drawn array's cap_code0 reads 312.9 fF against 306.0 fF with the PMOS (``signoff run
signoff/nf_core.toml`` and ``signoff sim signoff/nf_core.toml cap_core --corner tt``).
At 85 C, cutoff_high at slow reads 560.5 MHz against 566.5 MHz, and atten_lo0 at fast 22.07
dB against 22.28 dB (``signoff sim signoff/nectunefilter.toml ac --corner slow`` and
``--corner fast``, nf_gm and nf_cap extracted).

Two attempts failed before the PMOS. A PMOS pull-up gated by c_k at 0.15/4 um took att_lo0
to 21.1 dB and fc_lo0 to 118.5 MHz, because its on-conductance through the MIM loads the
low-mode nodes, whose net conductance is only about gm_lo/50. At 12 um length its gate
capacitance loaded the switch node and fc_hi0 fell to 1437 MHz.

Code changes while running
--------------------------

A code change turns the bit switches on or off while the filter runs. Each switch holds
channel and overlap charge, which it gives to its switch nodes when the gate falls and takes
from them when the gate rises. The MIMs pass whatever moves the switch nodes onto p and n as
common mode, and in low mode the nodes' common-mode conductance is weak, so the array must
leave the switch nodes where it found them. Two things see to that.

- An off bit's nodes rest at vss (previous section), so turning a bit on does not step them.
- The pull-downs are gated by h_k, a copy of c_k delayed by an RC of a 0.15/2 um pass device
  (gate at vdd) and a 2/2 um gate capacitor. When c_k falls, the pull-downs stay on for a
  few ns after the switch has turned off and take its charge back to vss. When c_k rises,
  they come on after the switch and bring the nodes back to vss.

The codestep bench checks this on the top cell. A 2 MHz tone of 40 mVppd runs from the 50
Ohm source, and all four code pins step from 0 to 15 and back with 100 ps edges through
their 100 Ohm. In low mode the steps come at 0.2 and 0.7 us and the run ends at 1.2 us, in
high mode at 0.1 and 0.2 us with the end at 0.3 us. The output common mode, (outp + outn)/2,
is held against its mean over the 100 ns before the first step, because the operating point
does not depend on the code. The bench prints the largest excursion from that level and the
time after each step until the common mode stays within 10 mV of it, the worst of the two
steps in each mode. Over a whole period the tone leaves at most 0.4 mV peak to peak on the
common mode, so the bench does not filter it. A run whose common mode moves by more than
10 mV before the first step fails, and a step that has not recovered at the end of its
segment reads 10000 ns.

=====================  ======  =========================================================
Row                    Limit   Meaning
=====================  ======  =========================================================
code_recovery_low      200 ns  low-mode recovery, 20 time constants of 18 MHz (code 15)
code_recovery_high     20 ns   high-mode recovery, 20 time constants of 190 MHz
code_kick_low          none    low-mode excursion in mV, reported
code_kick_high         none    high-mode excursion in mV, reported
codestep_runs          3       runs completed with every measure taken, one a mode
=====================  ======  =========================================================

Every row holds at every corner at -40 and 85 C. Each run takes about a minute with the core
extracted. The low-mode figures will move when nf_gm's low mode changes, and the bench does
not depend on how low mode sets its common mode.

With the PMOS leakers, an off bit's nodes sat at about 0.85 V at tt. Turning the bits on
pulled them to vss, and in low mode the output common mode fell from 0.585 to -0.21 V and
was still 82 mV low 1 us later. Stepping back to code 0 dipped it to 0.368 V (codestep at tt
with 1 us segments, extracted). High mode recovered in 21 to 24 ns. The table gives the
figures before and after (``signoff sim signoff/nectunefilter.toml codestep --corner C``,
nf_gm and nf_cap extracted). Before, each corner ran at its own temperature, and after, the
table holds the worse of -40 and 85 C.

======  ============  =====================  ==================  =====================
Corner  Array         Low excursion, mV      Low recovery, ns    High recovery, ns
======  ============  =====================  ==================  =====================
tt      PMOS leakers  793                    not within 500      24.1
slow    PMOS leakers  215                    not within 500      22.2
fast    PMOS leakers  1050                   not within 500      20.7
tt      kept          134 (-40 C)            8.2 (-40 C)         1.05 (85 C)
slow    kept          109 (-40 C)            19.5 (-40 C)        1.70 (-40 C)
fast    kept          159 (-40 C)            5.1 (85 C)          0.79 (85 C)
======  ============  =====================  ==================  =====================

The high-mode excursion is now 34 to 39 mV everywhere, against 76 to 149 mV before.

The attempts on the way:

Leakers removed, pull-downs on c_k
   Turning bits on now recovered in 1.1 ns at tt, but turning them off left the switch's
   charge on the nodes, since the pull-downs turned off with it. The recovery read 165, 62
   and 279 ns at tt, slow and fast (codestep with 1 us segments, schematic).

Slower gate edges
   A series resistance in each bit's gate line (edges of 1 to 3 ns) with 0.5 to 2 um
   pull-downs cut the tail by only two to three times, 74 to 234 ns at fast (scratch runs on
   the schematic with ideal resistors). The switch and the pull-downs still turned off
   together, and the overlap charge below threshold stayed on the nodes.

Delayed pull-downs without the gate capacitor
   A 0.15/5 um pass device alone recovered within 11 ns at every corner (schematic), but its
   channel charge lifted the small h_k node to 2.5 V at fast when c_k fell, beyond what the
   lv gates take. A gate capacitor on h_k keeps it within the supply.

Delayed pull-downs, kept
   With 0.5 um pull-downs the turn-off at slow took 36 ns and with 1 um 12 ns (schematic),
   so the pull-downs are 1 um. The pass device went from 0.3/4 to 0.15/2 um, the same ratio
   with a quarter of the channel charge, to keep the slices narrow. Extracted, a 2/1 um gate
   capacitor gave 35.4 ns at slow and -40 C, where h_k falls below 0.4 V only 1.2 ns after
   c_k. The 2/2 um capacitor doubles that and gives 19.5 ns.

The drawn array now has no PMOS and no well. Each bit's slice holds the gate capacitor, the
pull-downs and the switch in one NMOS row, with the pass device at its end. The array
measures 281.08 x 65.72 um (18473 um2) and carries 267.3 fF of wiring, with 56 devices
extracted. The layout script places bit 0's slice second from the left, because a bit's x
and y buses run at one height and bit 0's MIMs are the innermost, so its slice must lie
between them. DRC is clean and LVS matches (``signoff run signoff/nf_core.toml``, which ends
SIGNOFF PASS with both planted faults caught).

With a 2/1 um gate capacitor, the slow psrr deck of sample 10 lost its operating point,
because every gmin and source step failed in the sparse solver. The same decks with KLU
converged on all 16 samples, sample 10 at 48.74 dB against 48.75 dB with the PMOS leakers,
and with a 1e12 Ohm rshunt sample 10 converged and sample 8 failed (the decks of ``signoff
sim signoff/nectunefilter.toml psrr --corner slow``, rerun by hand in ngspice). That points
to the solver's pivoting, as met before under Supply rejection, rather than to the circuit.
With the kept array all 16 samples converge, and the worst is 34.36 dB (sample 12) as before.
psrr at tt and fast, and cmstep, startup and main at tt, give the figures of the results
table within 1 percent (``signoff sim`` of each bench, nf_gm and nf_cap extracted).

Mode changes while running
--------------------------

A mode change opens or closes the main and partial shunts while the filter runs. The inner
rails then move to the new mode's levels (in low mode each NMOS rail rises by about 120 to
240 mV and each PMOS rail falls by about as much), and every tail device sees its drain jump.
The gates of those tails are vbp and vbn, which nf_bias and the replica loop hold for the
whole filter, so a mode step disturbs the bias of every cell at once, and in low mode the
output common mode follows vbp and vbn directly.

The modestep bench checks this on the top cell with the source, loads and pins of codestep.
A 2 MHz tone of 40 mVppd runs from the 50 Ohm source at code 0, and the mode pins step with
100 ps edges through their 100 Ohm from high to middle mode at 0.1 us, to low mode at 0.4 us,
back to middle mode at 2.0 us and to high mode at 2.5 us, and the run ends at 2.8 us. Each
mode has its own common-mode level, so the bench first takes an operating point of the top
cell in each mode, and each step is held to the output common mode, (outp + outn)/2, at the
new mode's operating point. The bench prints the largest excursion from that level and the
time after the step until the common mode stays within 10 mV of it. Every segment must end
settled: one whose last 100 ns lie more than 1 mV from the operating point, or move by more
than 1 mV, reads 10000 ns. The low-mode segment is 1.6 us long because at fast and -40 C the
common mode comes within 1 mV of its operating point only about 1.3 us after the step. A
run whose high mode is not settled so before the first step, or that stops early, fails
every figure.

======================  ======  ============================================================
Row                     Limit   Meaning
======================  ======  ============================================================
mode_recovery_high_mid  60 ns   high to middle, 20 time constants of the middle mode's
                                lowest cutoff, as code_recovery_mid
mode_recovery_mid_low   200 ns  middle to low, as code_recovery_low
mode_recovery_low_mid   200 ns  low to middle
mode_recovery_mid_high  60 ns   middle to high
mode_kick_*             none    excursion of each step in mV, reported
modestep_runs           4       steps completed with every measure taken
======================  ======  ============================================================

The rows are taken at every corner at -40 and 85 C, and every one holds but
mode_recovery_mid_low at fast and -40 C (next section). The table gives the figures of the
fresh-clone CI run at commit 4812655, with every drawn cell extracted, as excursion in mV and
recovery in ns.

======  =====  ==============  ==============  ==============  ==============
Corner  Temp   High to middle  Middle to low   Low to middle   Middle to high
======  =====  ==============  ==============  ==============  ==============
tt      -40    23.5, 2.94      59.7, 102.8     16.1, 2.58      22.3, 0.71
tt      85     27.5, 4.73      39.2, 25.3      10.3, 2.29      26.0, 0.74
slow    -40    11.1, 1.77      20.0, 12.3      7.5, 0          13.1, 0.77
slow    85     16.9, 3.66      18.4, 8.97      9.6, 0          15.8, 1.09
fast    -40    36.9, 3.71      60.4, 571.9     51.3, 0.83      30.1, 0.50
fast    85     37.4, 5.81      67.2, 57.5      19.0, 3.54      30.5, 0.52
======  =====  ==============  ==============  ==============  ==============

(0 ns: the common mode never left the 10 mV band.) The steps between high and middle mode and
from low to middle mode recover in under 6 ns everywhere. The step from middle to low mode is
the slow one, and its excursion is the largest, 39 to 67 mV at tt and fast.

The nf_bias runs below and most attempts in the next section came before the bench took
operating points. They read each level as the mean over the last 100 ns of a segment that
ended 700 ns after the step, which reads short where the level still drifts (Failures met
and their fixes), so their recoveries compare designs with one another and not with the
limit.

The first runs at tt and 85 C took 178 ns. There the low-mode common mode was still drifting
with vbp 700 ns after the step. vbp had dipped by 22 mV at the high-to-middle step, when the
PMOS rails fell and pulled the tails' gates with them, and it came back over several hundred
ns, since nf_bias drove the whole filter's tail gates from a 4.4 uA diode inside the
positive loop of the beta multiplier (schematic deck of the same run, probed at vbp, vbn and
the rails). nf_bias now runs every device of its reference at four times the width and four
times the current, at the same current densities, so vbp and every tail current stay where
they were while vbp's source resistance falls fourfold. The resistor goes from 1 to 4 um
width and the start-up devices scale with it. The schematic gave these recoveries from
middle to low mode at tt and 85 C (``signoff sim ... modestep --corner tt --at temp=85
--schematic``, each width a scratch edit of nf_bias):

============================  =================
nf_bias current over 4.4 uA   Recovery, ns
============================  =================
1                             238
2                             99.1
4 (kept)                      50.8
8                             37.9
============================  =================

A stronger vbp driver alone, a tenfold diode fed from a mirror of xn1, put it inside the
beta multiplier's loop at a loop gain near one, and the reference settled at another
operating point (vbp at 475 mV instead of 756 mV), so it was not taken.

With the kept bias, the same extracted runs at fast and 27, -40 and 85 C give cutoff_low 22.67
MHz (22.75 before, CI run at 37d8730), tuning_overlap_low 32.3 percent and tuning_overlap_mid
21.8 percent (``signoff sim ... ac --corner fast``), and the startup bench at slow gives
startup_fast 4.00 us and startup_slow 0.54 us with all six runs (``signoff sim ... startup
--corner slow``), with Iref at 12.2 uA at -40 C and 18.5 uA at 85 C (17.7 uA at tt and 27 C,
``startup --corner tt --at temp=27 --schematic``). At fast and -40 C cm_ringing reads 13.4
percent, cm_level 0.477 and cmloop_margin 65.9 deg (``signoff sim ... cmstep`` and ``cmloop
--corner fast --at temp=-40``, against 14.7 percent, 0.477 and 67.2 deg in the CI run at
37d8730), and at tt cmloop_margin reads 90.6 deg against 91.3 (``make sim BENCH=cmloop
CORNER=tt``). core_power reads 23.60 mW at tt against 23.55 mW (``signoff sim ... power --corner
tt``). psrr reads 35.09 dB worst of 16 samples at slow (sample 10), as in the CI run (``signoff
sim ... psrr --corner slow``).

The step limit is 2 ns. At fast and -40 C the figures at 2 and 1 ns agree within 0.02 ns and
0.02 mV (the bench's deck from ``signoff sim ... modestep --corner fast``, run again with the
smaller step).

Common mode after a middle-to-low mode step
-------------------------------------------

mode_recovery_mid_low reads 571.9 ns at fast and -40 C against 200 ns (fresh-clone CI run at
commit 4812655, drawn cells extracted). At the step the partial shunts open and the NMOS rails
of every cell jump from 95 to 120 mV to 330 to 350 mV. vdd rises by 5.8 mV, since low mode
draws less through the 0.5 Ohm source. The output common mode jumps from 615.3 to 711.3 mV
within 3 ns, undershoots to 645.6 mV 264 ns after the step and then creeps up to the low-mode
operating point of 667.0 mV. It is still 9.1 mV short 600 ns after the step, 2.6 mV short
after 1.0 us, and within 1 mV only after 1.28 us (the bench's deck with a 2.2 us low-mode
segment, output common mode and vbn saved).

To find the cause, we took the deck that ``signoff sim signoff/nectunefilter.toml modestep
--corner fast --at temp=-40`` wrote at commit 84881f7, whose low-mode segment ended at 1099 ns,
saved the output common mode, the common mode of every biquad node, vbn, vbp, vrep, vcmref,
nf_cmamp's filtered reference and the inner rails of biquad 2, and changed one thing at a
time. Every figure below is from the extracted deck at fast and -40 C unless it says
schematic.

Two slow parts add up.

- Biquad 2's V1 common mode is the slowest node of the filter. It falls from 687.7 mV at
  420 ns to 567.0 mV at 1099 ns and is still moving at the end, while the other nodes settle
  near 625 to 660 mV. At fast and -40 C vbn is only 0.48 V with the tails' drains at
  0.23 to 0.31 V, so the NMOS tails come close to saturation, both tails of every cell act as current
  sources, and every node's common-mode conductance is small. V1 of biquad 1 has nf_cmload,
  V1 of biquad 2 has only nf_cml and nf_gdq2. With vbp held by an ideal source, where the
  loop keeps vbn within 0.4 mV of its final value after 500 ns, V1 of biquad 2 still falls
  24 mV between 600 and 1099 ns, and the output, which xg3 drives from V1, still rises 14 mV.
- The loop moves vbn by a few millivolts for about 500 ns after the step. vbn is kicked by the
  tails' drains, recovers within 40 ns, and then rises to 483.65 mV at 600 ns before it falls
  back to 480.9 mV at 1000 ns. The replica's vrep node is nearly as slow as the filter's nodes
  at this corner (held open with vbn ideal, it still falls from 648 to 620 mV between 500 and
  1099 ns), so the loop follows the replica's slow recovery from the kick. At this corner
  the filter's common mode moves by about 10 mV per mV of vbn (schematic, from the run with a
  20 mV lower target below), so a 2.7 mV excursion of vbn is the undershoot.

nf_cmamp's compensation is not the cause. Moving its zero up, a loop up to four times faster
with the zero in place, a replica node without its capacitor or a reference low-pass ten times
shorter read between 343 and 457 ns on the earlier reading, against 386.9 ns for the unchanged
deck (table), since none of them speeds up the replica's own node or the filter's. A stiffer
vbn (10 pF more) slows the loop and makes it worse, and holding vbp ideal or stiffer leaves it
at 328 to 366 ns.


==========================================================  ==========  ===========  ============
Change to the deck (fast, -40 C)                            Earlier     Operating    Output
                                                            reading ns  point ns     level mV
==========================================================  ==========  ===========  ============
none                                                        386.9       571.9        660.4
vbn held at 480.85 mV by an ideal source                    77.1        n/r          660.0
vbp held at vdd - 417.48 mV by an ideal source              327.9       n/r          661.3
zero resistor halved, same Cc (zero near 2.8 MHz)           435.6       n/r          660.4
Cc halved, zero resistor doubled, same zero                 360.0       n/r          660.5
Cc a quarter, zero resistor four times, same zero           343.3       n/r          660.6
replica's 1.2 pF on vrep cut to 1/1 um                      355.3       n/r          660.3
ideal 10 pF from vbn to vss                                 443.9       n/r          n/r
ideal 10 pF from vbp to vdd                                 365.8       n/r          n/r
nf_cmload on V1 of biquad 2, V1 wire estimate 34 fF          201.5       198.3        n/r
nf_cmload on V2 of biquad 2, V2 wire estimate 25 fF          176.7       173.4        621.3
none (schematic)                                            416.8       n/r          661.3
vbn held at 480.85 mV (schematic)                           180.9       n/r          657.3
vbp held at vdd - 417.48 mV (schematic)                     330.3       n/r          662.4
nf_cmamp's reference 20 mV lower (schematic)                393.0       n/r          647.7
reference low-pass ten times shorter, 4.8 um (schematic)    412.3       n/r          661.5
Cc doubled, zero resistor halved, same zero (schematic)     456.6       n/r          661.2
nf_cmload on V1 of biquad 2 (schematic)                     169.0       n/r          620.0
nf_cmload on V2 of biquad 2 (schematic)                     155.1       n/r          621.4
replica's PMOS tail 1.2 times wider (schematic)             206.7       n/r          576.6
replica's PMOS tail 1.4 times wider (schematic)             71.3        n/r          762.7
==========================================================  ==========  ===========  ============

(n/r: not read. The earlier reading holds each step against the mean over the last 100 ns
of the segment, the operating-point column against the bench as it now is, and the output
level is the common mode at 1099 ns.) With vbn held ideal the earlier reading gave 77.1 ns
only because two drifts cancel at the output: V1 of biquad 2 still falls from 640 to 576 mV
and biquad 1's output from 660 to 630 mV between 500 and 1099 ns. The operating-point figures
with nf_cmload come from ``signoff sim ... modestep --corner fast --at temp=-40`` at commit
4812655 with the cell added to a scratch copy of nf_biquad2, the earlier one on V1 from the
same command with the earlier bench, and the others from the scratch decks. The schematic
runs with nf_cmload keep the old wire estimates.

An nf_cmload in biquad 2 holds the row at this corner, 198.3 ns with the cell on V1 and 173.4
ns on V2, but its capacitance moves biquad 2's response. With the cell on V1 the high mode at
slow and -40 C gives fc_hi0 519.6 MHz and peak_hi0 1.07 dB (limit 1 dB), with the cell on V2
fc_hi0 492.8 MHz (limit 500) and peak_hi0 0.53 dB, against 536.5 MHz and 0.62 dB without it.
The figures without the cell come from ``signoff sim signoff/nectunefilter.toml ac --corner
slow --at temp=-40`` (extracted), those with the cell on V1 from ``signoff sim ... ac --corner
slow`` with the cell and a 34 fF V1 estimate in nf_biquad2 (the -40 C run, read by
benches/post_ac.py), and those with the cell on V2 from that deck with the cell moved to V2 and
a 25 fF V2 estimate. A wider replica PMOS tail sets the filter's tails deeper in triode at fast
and cold, but moves the low-mode common mode by 85 mV at 1.2 times and by 101 mV the other way
at 1.4 times, which shows how little holds the level at this corner. None of these was kept.


What is left open is a common-mode conductance at biquad 2 that does not move its response,
or NMOS tails that stay in triode at fast and cold. The first could be an nf_cmload in biquad 2
with the node capacitors or nf_gdq2 trimmed back to the present Q and cutoff, the second
tails with more overdrive, which the slow corner's headroom for vbn limits.

Start-up
--------

Every startup run is judged against the operating point: a run whose bias current or output
common mode ends more than 10 percent off prints the failing time. With nf_bias's start-up
device xsi removed (a scratch copy, not a switch in the product), every 100 ns ramp and the
20 us ramp at -40 C left the bias dead, so startup_fast and startup_slow both read 1000 us
and failed. At 85 C the 20 us ramp still started on leakage alone, so only the 100 ns ramp
catches the missing device at that temperature (``signoff sim ... startup --corner tt`` on
the copy).

Layout
------

nf_gm and nf_cap are drawn by scripts/layout_core.py with gdstk on the kit's PCells, which
KLayout makes one at a time. The script reads every device's W, L and finger count, and each
rppd's W, L and bends, from the cells' SPICE files, so a resize needs only ``make layout``.

nf_gm (doc/layout_nf_gm.png) is built in seven device rows, from the bottom:

- NMOS shunts and tails, in two mirrored halves with xrdn between them
- substrate tie (vss)
- NMOS inverters
- PMOS inverters
- well tie (vdd)
- PMOS shunts, xssp_p on the left and xssp_n on the right, 2 um apart
- PMOS tails, interleaved ABBA
- well tie (vdd), and xrdp's two halves above the well
- substrate tie (vss) and the gate capacitor xcdp on the middle of xrdp

Each signal transistor is split into two-finger units with the drain in the middle (four
units a side for the NMOS, eight for the PMOS). Since each side has its own source rail, a
unit shares its source column only with a unit of its own side, and a gap of 0.3 um is left
where the sides meet. The PMOS units' pSD and NWell merge over that gap, so the pSD spacing
that sets nf_cap's 0.7 um does not apply. The NMOS row is interleaved ABBABAAB and the PMOS
row uses the same pattern in pairs of units (AABBBBAABBAAAABB), which needs five gaps where
single units would need eleven and so shortens the row and the signal tracks along it. Both
rows are exactly common-centroid, and each row's mirror image is the same row with p and n
exchanged. The dummy at the left end is tied to vssip (vddip) and the one at the right end to
vssin (vddin).

Each inverter row has its two side rails as the nearest Metal2 tracks and two signal tracks
beyond them. Every one of these tracks is cut at the middle of the row, and the two sides
swap tracks there, so each side reaches the near track from half of its units and the far
track from the other half. The two halves of a signal are joined by Metal3 straps and a short
Metal4 bar, placed as mirror images for the two sides. The output straps stand 0.9 and 3.0 um
from the middle and the input straps 1.8 and 4.2 um. Of 23 strap placements that were
extracted these gave the least capacitance, because the straps cross the rows' Metal1
columns and the place of each crossing counts.

The inner rails are routed so that the two rails of a pair never run side by side, because
every capacitance on them shunts the low-mode degeneration and one between vddip and vddin
(or vssip and vssin) sits straight across the resistor. In the switch rows the p side's
devices sit on the left and the n side's on the right, and each switch row has one Metal2
track below (PMOS) or above (NMOS) it, cut at the middle, whose left half is the p rail and
whose right half is the n rail. The near rail track of an inverter row carries the p rail on
the left and the n rail on the right, so each side straps its near half-track in Metal3 to
its own half of the switch row's track, twice past the row's end and once near the middle of
the half. The far half-tracks, which end at their last column, are reached at the middle of
the row, where the near track's left half steps up to the far track's right half through a
Metal2 jog and the far track's left half crosses over to the near track's right half in
Metal5. Each end of that crossing has two via stacks, since it carries the high-mode current
of half a side (up to about 0.65 mA). The crossing is in Metal5 rather than Metal4 because in
Metal4 it lay beside the output joins and added about 0.1 fF to each output. The PMOS tails
and xrdp reach the rails through one Metal3 strap a side, from the resistor's end down to the
PMOS switch row's track, and the tails' two drain tracks stand 1.2 um apart. The rails carry
Metal2 labels with their own names, so the extracted netlist keeps vddip, vddin, vssip and
vssin and a testbench can reach them as, for example, xgm.vddip. Where the schematic has
bridge switches (xbrp, xbrn), each half of a switch row also holds half of the bridge next
to the middle. The tie strips lie between the signal tracks and the switch rows,
2.15 um from the far signal track, and the PMOS tails have their own well tie above them.
Every P+ Activ is then within 10 um of a well tie, against the latch-up rule's 20 um.

The resistors lie along x, placed as mirror images about the cell's axis, so the end on the p
rail is the mirror image of the end on the n rail. xrdn sits between the halves of the NMOS
switch row and reaches its rails in Metal1. xrdp's two halves lie side by side above the top
well tie and outside the well, because Magic takes the well under an rppd as its third
terminal and the schematic's is vss. Each outer end reaches its rail through a Metal3 strap
over the tie and the PMOS switch rows, on the column of the strap that joins that rail's
inverter track, and the inner ends meet over the axis in Metal2. A Metal3 strap on the axis
takes that middle node up to the gate track of xcdp, whose two 13 um fingers span the cell;
its channel ends and a substrate tie below it reach the vss track through a Metal3 strap at
each edge of the cell. Magic gives each resistor
body a node of its own, with about 1.7 fF to vss, which the extracted netlist ties off through
1e15 Ohm, so the body's capacitance does not load the rails.

In nf_cap each bit's two MIMs are mirrored about the base capacitor, so every pair shares its
centroid with it, and the base capacitor is two halves of opposite orientation, so p and n
each carry one bottom plate.

The partial shunts of the middle mode are long devices (6/0.8 um NMOS and 15.5/0.52 um PMOS
in nf_gm), because their matching sets the middle mode's supply rejection (Supply rejection
in the middle and low modes). The PMOS ones sit in the middle of the PMOS shunt row, where the
two sides' devices abut on their shared vdd column. The NMOS ones no longer fit in the hole of
the NMOS resistor without reaching its pads, so they stand at the inner end of each half of
the NMOS switch row, which widens nf_gm from 29.82 to 33.38 um at the same height. The builder
still puts a partial shunt into the hole where it clears the pads. Their gates run on part
and part_b tracks beside hi and hi_b.

The load cells are drawn by the same core builder, which takes a table naming each schematic
device by its role (signal inverter, shunt, partial shunt, tail, resistor half, gate
capacitor) and reads the terminals from the schematic.

- nf_gdq1 is nf_gm's core at 1.77 times the widths, with 14 NMOS and 28 PMOS inverter fingers
  a side. The NMOS row has an odd count of units a side, so its two sides' centroids lie 0.29
  finger apart, while the PMOS row is exact. The 38-finger NMOS switch row sets the width.
- nf_gdq2 is the core at 0.68 times the widths, with 5 NMOS and 11 PMOS inverter fingers a
  side. The one-finger remainders sit at the row ends, within 0.2 finger of common centroid.
  Each series pair of NMOS tails is one two-finger device.
- nf_cmload is the core with two devices a side on one pair of rails. Each side alternates its
  self-connected and cross-coupled units, and both inverter rows are exact.
- nf_cml puts its Gmc and Gmb cores side by side, each with its own rails, on the same track
  heights. The supply, bias and switch tracks meet in Metal2 across a 1 um gap, and p and n
  are joined in Metal4 over the gate tracks. Its NMOS rows have only two units a side, which
  puts their centroids two fingers apart, because the row's halves must mirror each other for
  the cut tracks. The NMOS switch row with its 18 and 15 um resistors sets the width, so the
  upper rows leave empty area.

nf_core.toml holds each load cell to a short bench of its own (benches/load_core.sp, high mode,
nodes held at mid-rail, 1 kHz), whose limits are the extracted figures at slow and fast
widened by 3 percent. These rows guard the sizes and the connections, not the wiring
capacitance, which the filter's rows see. Two planted faults go with them: gdq1_nmos_width_slip
(a width slip in nf_gdq1's NMOS inverters, caught by gdq1_high) and cml_join_copied (a copied
join in nf_cml's drawing, caught by LVS).

Until the biquads are drawn, each biquad node carries a routing estimate from a floorplan of the
drawn cells: one row with 2 um gaps and an array above and below it. The wire of each node is
405 um (v1 of biquad 1), 306 um (v1 of biquad 2) or 207 um (each v2). A 0.3 um Metal3 wire has
66 aF/um to the substrate and 119 aF/um over Metal2 (the kit's Magic extraction rules, nominal
capacitances), and with half of each run over the cells' Metal2 that gives about 93 aF/um, so
the nodes carry 38, 28 and 19 fF.

=======  ===================  ==========  ====  =========  ================  =======
Cell     Size (um)            Area (um2)  DRC   LVS        Wiring C (fF)     Devices
=======  ===================  ==========  ====  =========  ================  =======
nf_gm    29.82 x 95.65        2852        0     match      238.9             107
nf_cap   281.08 x 65.72       18473       0     match      267.3             56
=======  ===================  ==========  ====  =========  ================  =======

(``signoff run signoff/nf_core.toml`` at commit 83251ca, which ended SIGNOFF PASS with the
sizes above, no bridge switches in nf_gm and the gate capacitor at the middle of xrdp. The
device count is that of the extracted netlist's subcircuit lines; the wiring is the sum of
its capacitors.) The wiring
of each node in the extracted nf_gm is given below. Between inp and inn lie 3.18 fF of it and
between outp and outn 3.96 fF, against 4.13 and 4.62 fF in the cell on shared rails, whose
pins carried 15.31 and 14.94 fF (inp, inn) and 20.50 and 20.34 fF (outp, outn). The same run
gives gm_high as 5.11 mS at slow, 8.95 mS at tt and 11.63 mS at fast. Every nf_gm and nf_cap
in the filter simulates the extracted netlist.

============  =========  =========
Nodes         p (fF)     n (fF)
============  =========  =========
inp, inn      14.60      14.59
outp, outn    20.85      20.85
vddip, vddin  49.31      49.06
vssip, vssin  21.18      21.58
============  =========  =========

The inner rails were first strapped in pairs 0.6 um apart, with the PMOS straps running on
over both PMOS switch rows to full-length tracks of vddip and vddin beside each row. In that
cell (27.18 x 81.60 um) the rail wiring gave the low-mode gm a phase lead and lowered the
low-mode Q at code 0, so the attenuation at twice the cutoff fell to 19.5 dB at fast,
extracted, against 21.3 dB on the schematic. The routing above cut the wiring on the rails as follows (fF, the same schematic,
``signoff extract signoff/nf_core.toml nf_gm``).

==============  ==========  =========
Capacitance     Paired      Own rails
==============  ==========  =========
vddip-vddin     41.16       5.22
vssip-vssin     11.65       3.28
vdd-vddip       44.03       38.91
vdd-vddin       40.06       38.16
vss-vssip       13.86       13.75
vss-vssin       15.50       14.05
vddip total     99.96       57.28
vddin total     96.51       57.08
vssip total     29.86       21.26
vssin total     31.37       21.66
==============  ==========  =========

The signal pins stayed within 0.03 fF (inp and inn 14.55 before, outp and outn 20.84 and
20.83), and the cell's wiring fell from 279.0 to 223.1 fF. Most of what is left between
vddip and vddin lies where the near and far rail tracks of the inverter rows run side by
side, 0.6 um apart. In the paired routing, spacing them 1.2 um apart took 2.8 fF off the
PMOS pair but added 1.1 fF to each output, because the drain columns to the output tracks
grow longer, so the spacing was kept. The rails' coupling to vdd fell least, since the PMOS
switch rows, where the shunts' vdd and rail columns alternate along 16 um fingers, are drawn
much as before.

The extracted netlist holds every finger as its own device. With 2 um fingers and 4 um shunt
fingers nf_gm had 195 devices against the schematic's 8, each filter run took about five
times as long as on the schematic, and the whole sign-off ran 41 minutes on 8 cores. The
signal devices now have 3 um (NMOS) and 4 um (PMOS) fingers and the shunts 11 um and 8 um,
which gave 109 devices on the shared rails. In whole runs on 8 cores, where every core is
busy, the main bench at tt fell from 1798 s (the run of 41 minutes) to 1455 s (``signoff
run`` at commit 59ad8c2) and the ac bench at slow and -40 C from 226 to 90 s; alone on the
machine the main bench took 785 s. The high-mode code-0 cutoff at slow rose from 542.7 to
566.5 MHz at the worst temperature, because the fewer drain columns and shorter tracks carry
less capacitance. PMOS shunt fingers of 16 um broke the latch-up rule (P+ Activ in the well
more than 20 um from a well tie), so they are 8 um. The main bench's steps then went from at
most 100 ps to at most 200 ps, 50 to a period of its 100 MHz tone: at tt its run took 556 s
against 785 s with 100 ps steps (neither run had the machine to itself), and its figures
moved by 0.001 dB (main_gain) and 0.14 dB (main_rejection, at 58.4 dB against a limit of 30
dB). ``bash .ci/run`` on a fresh clone of commit b7a4bc5 with an empty HOME now takes 20
minutes on 8 cores, 1130 s of it in the filter's spec check.

With each side on its own rails nf_gm has 160 devices: 48 signal fingers and four dummies,
64 PMOS and 16 NMOS shunt fingers, 24 PMOS and two NMOS tail fingers, and the two resistors.
In the present floorplan the PMOS switch rows have a well tie beside each, so a copy of the
cell with 16 um PMOS shunt and tail fingers (xssp ng=16, xtp ng=6) still passed DRC, latch-up
included, and LVS with 116 devices in 27.18 x 81.60 um. It had the same wiring on the signal
pins and 5.13 mS at slow. NMOS shunt fingers of 22 um broke the substrate-tie rule (LU.b) at the NMOS tails.

A planted fault on a filter row makes signoff rerun every row of the filter for the clean
baseline, which took the whole run past an hour on 8 cores with the first drawn core. The
circuit fault base_cap_doubled therefore stands in signoff/nf_core.toml, where the row
cap_code0 (nf_cap's differential capacitance at code 0, 304 fF extracted at tt) catches the
doubled base capacitor on the redrawn array. Before the move it failed cutoff_high at
417.9 MHz (slow, -40 C, extracted).

Five layout faults were met on the way to the cell on shared rails. The first nf_gm wiring
put 31 fF on outn against 23 fF on outp. A later track order gave 23.5 and 22.2 fF, and
still 20.52 fF on inp against 19.26 fF on inn, which the cut tracks above fix (see the
common-mode channel's isolation under Failures). A larger base capacitor left its bottom
plate reaching n only through the first n-side MIM, now tied straight to the n top-plate
bar. Unabutted PMOS broke the pSD spacing at some sizes, so nf_cap's devices sit 0.7 um
apart. The base capacitor's bottom plate gave n 2 fF more to the substrate than p (15.3
against 13.3 fF); it is now two halves of opposite orientation, side by side, whose
bottom-plate routes are images of each other under a half turn, and p and n both carry
29.46 fF of wiring, 15.32 fF of it to the substrate.

Redrawing nf_gm for its own rails a side met these faults.

Signal wiring of the first drawing
   With the units interleaved one at a time in both rows, the tie strips 1.55 um from the far
   signal track and the straps at their old places, inp carried 15.94 fF and outp 22.55 fF.
   The PMOS row in pairs of units, the tie strips 2.15 um away and the moved straps (above)
   bring them to 14.55 and 20.85 fF.

Via1 on the well-tie tracks
   The PMOS switch rows' vdd columns end on the tie strips' tracks, and the strips' own vias
   fell beside or over the columns' vias (V1.a, V1.b). A strip now leaves out its vias within
   0.45 um of a column's.

Metal2 area at xrdp's ends
   The Metal3 strap came down to each end through stacked vias whose Metal2 pads alone are
   0.06 um2 (M2.d asks 0.144). Each end now has a 0.29 x 0.6 um Metal2 pad.

Output strap on a rail strap
   An output strap tried at 4.2 um from the middle shorted to the NMOS rails' inner strap, and
   the match failed. The output straps stay within 3.0 um of the middle, clear of the rails'
   inner straps at half the row's width.

Cut of the rail tracks
   The two sides' middle source columns stand only a device gap apart, too close for the
   0.5 um cut of the signal tracks, so the rail tracks are cut 0.3 um wide.

Metal3 and Metal4 area at the rail crossing
   The crossing's via stacks first had only their landing pads on Metal3 and Metal4, 0.06 um2
   each (M3.d and M4.d ask 0.144). The two stacks at each end now share a Metal3 and a Metal4
   bar.

Failures met and their fixes
----------------------------

Node load overcompensated
   Gmb at 7 and Gmc at 5 of 12 fingers gave a filter DC gain of +2 dB, so the net node
   conductance was negative. Gmb was then set 13 percent wider than Gmc, and with the
   longer devices 9 percent (see Integrator DC gain).

NMOS tail as a current source
   A 16/0.5 um tail sat below threshold at vbn = 0.35 V and fought the PMOS tail, so the
   low-mode common mode moved 160 mV for 30 mV of vbn. A 2/1 um tail works in triode at vbn of
   0.55 to 0.75 V.

Over-damped response
   The ideal damping factors 1.848 and 0.765 gave 19.8 dB at twice cutoff in high mode, code
   15, since every node's own conductance adds to Gd. They are now 1.77 and 0.68.

Low-mode cutoff at fast
   With Iref = 5.0 uA the code-15 cutoff read 25.02 MHz at fast, 27 C. The nf_bias resistor went
   from 35 to 39 um, and the cutoff is 22.6 MHz (ac bench, fast, 85 C).

Reference tap in mission mode
   The reference tap drew 2.6 mA with test_en low and had open gates. nf_ctrl now gives it its
   own rhi and rhi_b (mode and test_en), so it idles on its low-mode tails (about 80 uW at tt),
   and an nf_cmsense holds refp and refn at vcmref, within 0.01 mV at every corner. The power
   bench leaves refp and refn open with only their pad loads and counts vdd and vddt.

Common-mode channel isolation with the drawn core
   With nf_gm extracted, mux_isolation fell from 63.2 dB (schematic) to 23.2 dB at tt, all in
   the common-mode channel. Its off case with the bypass selected drives a common-mode input,
   and the drawn input transconductor loaded inp with 1.26 fF more than inn, so the pins
   carried a difference of about 1e-4 of the input at 500 MHz, which the selected bypass
   passed to the pad. The post script counted that as leakage of the common-mode channel.
   Two fixes: the post script now subtracts the bypass gain times the pin difference in that
   case, as it already did for the tap, and the cut signal tracks of nf_gm (Layout) bring the
   imbalance to 0.37 fF. The testpath bench at tt gives 57.2 dB with the first fix alone and
   67.9 dB with both (``signoff sim ... testpath --corner tt``, extracted).

Mismatch rows in the recorded runs
   The crossings page read only the nominal summary line of each run, so a row with mismatch
   samples (integrator_gain_high_mismatch and integrator_gain_low_mismatch) showed its nominal
   figure and read as met at slow_cold and ss_bcs, while its worst samples missed (37.6 in
   high mode and 18.7 in low mode). scripts/recorded_runs.py now judges such a row on its samples alone, as the sign-off
   does, and a pytest case holds it.

Mode-step level read before it settled
   The modestep bench took each step's level as the mean over the last 100 ns of its segment,
   and the low-mode segment ended 700 ns after the step. At fast and -40 C the common mode
   was then still 7.8 mV below the low-mode operating point, so mode_recovery_mid_low read
   386.9 ns, and the guard, a segment moving by more than 10 mV in its last 100 ns, could not
   see a drift of a few millivolts inside the band. The bench now holds each step to an
   operating point of the top cell in the new mode, runs the low-mode segment for 1.6 us, and
   reads 10000 ns for a segment that ends more than 1 mV from that level or moves by more
   than 1 mV in its last 100 ns. The row reads 571.9 ns there. With the old segment lengths
   the bench now reads 10000 ns for that step (its deck at fast and -40 C, run once with the
   old step times).

Model of errors and noise
-------------------------

nectune/model.py predicts the filter from block runs that the model bench makes at the same
corner (benches/model_blocks.sp and benches/model_mismatch.sp, through the corner's header and
the configured netlist, so nf_gm and nf_cap are their extracted layouts). Each block is
simulated alone with every signal port held at vcmref by a follower in the fixture, which is
where the integrator nodes are designed to sit. From the runs the bench takes:

- nf_gm's two-port admittances, as gm with its parasitic pole (the excess phase at the code-0
  pole frequency once the Cgd feedthrough is taken off), go, Cin, Cout and Cgd;
- each node load (nf_cml, nf_cmload, nf_gdq1, nf_gdq2, nf_cmsense and the output tap) and the
  array at all 16 codes, each as a conductance beside a capacitance with its series resistance;
- each block's output noise current from .noise with its ports held, and its DC transfer curve;
- the test path's response from the tap to the pads;
- the spread of gm and of the code-0 capacitance over 16 copies with the kit's mismatch models.

The model stamps these into one nodal matrix of the two biquads with the 50 Ohm source and the
100 fF next stage, and solves it at every frequency. The same bench runs the ac bench's deck on
the whole filter and compares the cutoffs at both end codes in every mode.

In the degenerated middle and low modes the extracted nf_gm's y21 leads in phase at the
code-0 pole frequency, because its source rails carry capacitance across the degeneration.
The bench first took only a lagging phase as the parasitic pole and dropped a phase advance, which put
the model's code-0 cutoffs of those two modes 5 to 7 percent high (7.08 percent at fast,
against the 8 percent of model_agreement). The model now keeps a phase advance as a zero (fz_hz in the
parameters), and the worst error is about 1.1 percent at every corner.

Cutoffs in MHz, model against transistors, from the fresh-clone CI run at commit 85c9dd8
(model bench, every drawn cell extracted, each corner at its own temperature):

======  =============  =============  =============  =============  =============  =============  =========
Corner  High 0         High 15        Middle 0       Middle 15      Low 0          Low 15         Worst (%)
======  =============  =============  =============  =============  =============  =============  =========
tt      951.4 / 940.8  184.5 / 184.1  290.7 / 289.4  55.89 / 55.60  99.65 / 99.52  19.00 / 18.95  1.12
slow    541.8 / 536.6  98.47 / 98.53  223.9 / 222.2  39.87 / 39.77  90.60 / 90.43  16.11 / 16.10  0.96
fast    1224 / 1211    254.0 / 253.4  333.8 / 333.5  69.28 / 68.90  110.2 / 110.1  22.68 / 22.62  1.11
======  =============  =============  =============  =============  =============  =============  =========

At each corner the model bench runs the blocks, the mismatch copies and the filter's sweep
side by side.

Noise is integrated from 0.1 MHz to twenty times the cutoff. The bench checks at every run
that the rppd resistors of nf_cmsense make 4kT/R in .noise (ratio 1.000) and stops if they do
not. Linearity comes from each block's third harmonic at its own node swing. At tt the model
gives -63.2 dBc at 150 mVppd, where the thd row on the transistors gives -63.6 dBc.

In low mode the model puts -40 dBc THD at only 51 mVppd of input at tt (high mode 571
mVppd), so the low mode's dynamic range is 34.4 dB against 55.0 dB (same run). The
low-mode tails bound each transconductor's differential output current (about 37 uA at tt in
the DC curve), and its linear input range with it. No row of the specification holds
low-mode linearity, and the item stands in signoff/pending as low_mode_range.

Failures of the model while it was built:

Lossless capacitances
   The first fit took each load as a conductance and a capacitance read at the code-0 pole
   frequency. High mode, code 15 then came out 3.8 percent high at tt (197.8 against 190.4
   MHz), with less droop below cutoff than the transistors showed, since the array's bits sit
   behind their switches. Each load is now a capacitance with its series resistance, fitted
   at the pole frequency of its own code, and the error fell to 0.6 percent.

DC curves at half scale
   The sweep source moves p up and n down by its value, so the pair sees twice that. Read
   against the source, the curves gave -45.3 dBc at 150 mVppd against -63.6 dBc on the
   transistors. With the differential voltage on the axis the model gives -63.1 dBc.

One mode twice
   The deck's mode loop first compared the mode name with `if`, which ngspice evaluates as a
   number, so the low-mode pass stayed in high mode and both modes gave the same cutoffs.
   The loop now uses strcmp.

Planted model fault
   The fault must move the model away from the transistors. Two slips that we tried first
   moved both together, and were not kept (model bench at tt, with the slip in a scratch copy):

   - nf_cml's self-connected PMOS at 3.038 instead of 30.38 um: 1120 MHz in the model
     against 1068 MHz on the transistors, an error of 4.9 percent;
   - nf_cmrep's high-mode replica PMOS drawn as its NMOS (6/0.4 um): vcmref fell from 0.564 to
     0.472 V, yet nf_gm's gm at the held ports moved by 0.05 percent, because the inverter's
     gmn + gmp is nearly flat over that range; an error of 1.5 percent.

   The kept fault, cml_gmc_width_slip, enters nf_cml's self-connected NMOS at 112.5 instead
   of 11.25 um. The filter's nodes then settle 30 to 120 mV below vcmref and the model misses
   the transistors by 27.3 percent at tt. It stands in signoff/nf_model.toml with a copy of
   the agreement row at tt, because a fault in the filter's configuration reruns all of its
   rows for the clean baseline.

Test path at the six end settings
---------------------------------

The testpath bench now de-embeds the middle mode's end settings mid0 and mid15 too (pin mode
low, pin mid high), so the deembed row holds at all six end settings. The loop runs high,
middle and low mode and ends at low mode and code 15 as before, so the isolation cases that
follow are unchanged. ``signoff sim signoff/nectunefilter.toml testpath --corner tt -j 1``
(every drawn cell extracted, nf_bias at 17.7 uA, commit cb2e436) gives:

=======  =============  ================  ==============  ===================
Setting  fc_core, MHz   fc_tester, MHz    Error, percent  Reference level off
                                                          the output, mV
=======  =============  ================  ==============  ===================
hi0      940.80         944.80            0.425           -0.69
hi15     184.12         183.70            0.227           -0.69
mid0     289.24         289.99            0.261           -0.51
mid15    55.559         55.513            0.082           -0.51
lo0      99.172         99.414            0.244           -0.32
lo15     18.878         18.871            0.038           -0.32
=======  =============  ================  ==============  ===================

The worst is still hi0 (deembed 0.4251 percent), and mux_isolation reads 94.34 dB as before
(bypass 128.5 dB, tap 126.2 dB, common mode 94.34 dB). The middle mode's errors lie between
the other two modes'. With nf_bias at 4.4 uA (commit 7650be0) the same run gave 0.4255
percent at hi0, 0.261 and 0.082 percent at mid0 and mid15, and the low-mode core cutoffs
0.4 percent higher (99.54 and 18.96 MHz).

The slow corner's page, doc/testpath_slow.rst, holds the same six settings.

The tester's de-embedded cutoff is now checked at all four end settings, where the testpath
bench ran hi0 and lo15 only, and the model gives the same four. The table lists the tester's
cutoff against the core probe in percent, with its sign from the bench's fc_core and fc_tester.
The transistor columns are ``signoff sim signoff/nectunefilter.toml testpath --corner tt -j 2``
and ``--corner slow`` with nf_gm and nf_cap extracted and the other cells on their schematics,
at commit 1b3057d for refp and refn at vdd/2 and at 5b0c8fb for the output's level. The model
columns are ``signoff sim signoff/nectunefilter.toml model`` at commit 15f6732 on the same
netlists, and its vdd/2 column is that bench at tt at commit 21a2ab3 with the reference chain
moved to vdd/2 in a scratch copy of benches/model_blocks.sp.

=======  =========  ============  ===========  ============  ===========  ============  ============
Setting  tt, vdd/2  tt, output    slow, vdd/2  slow, output  Model tt,    Model tt,     Model slow,
                    level                      level         vdd/2        output level  output level
=======  =========  ============  ===========  ============  ===========  ============  ============
hi0      -1.65      +0.49         -2.42        +0.52         -2.21        +0.66         +0.44
hi15     -0.63      -0.23         -0.47        -0.13         -0.54        -0.02         -0.03
lo0      +0.10      +0.37         -0.21        +0.36         -0.24        +0.34         +0.29
lo15     -0.07      -0.05         -0.07        -0.03         -0.11        -0.06         -0.04
=======  =========  ============  ===========  ============  ===========  ============  ============

With the reference at vdd/2 the error was largest in high mode at code 0, and small in low mode
at code 0, where the tap's own pole lies near the cutoff. The filter's output sits 17 to 27 mV
below vdd/2 at tt and 22 to 24 mV below at slow (ref_level figures of the 5b0c8fb runs), and a
tap's output moves about as far the other way. In a scratch copy of the testpath deck at tt,
high mode, code 0, the reference tap's output sat at 516 mV against 541 mV for the main tap.
Channel 0 passes the tap's output into the buffer's input with a pole near 1.2 GHz, and its
on-resistance follows that level. At 1 GHz the reference channel lost 0.35 dB less than the
main one while the two taps differed by 0.03 dB, so the subtraction left part of the main
path's roll-off in the tester's view.

The fix is in the test procedure. The tester drives refp and refn at the output's level,
which it finds at the pins: vcmref on refp and refn with its sources at high impedance, plus
vcm - vcmref from the common-mode channel, scaled by the DC gain and offset that the bypass
gives (datasheet, Production test). The bench takes the same steps through the pins and lands
within 0.7 to 0.8 mV of the output's level at tt and 1.2 to 1.5 mV at slow. What is left is
mostly the change of the tap's load on the output when channel 0 and the buffer come on. The
same scratch copy, probing the core with test_en high, gives +0.13, -0.28, +0.32 and -0.05
percent at tt in the table's order. Note also that a level on refp and refn away from vcmref
pulls vcmref through the 62 kOhm hold resistors. At slow in low mode vcmref moved 0.74 mV
between open pins and vdd/2 through 50 Ohm, which is why the low-mode core cutoffs of the two
slow runs differ by up to 0.09 percent.

The model took its reference path from the main path's block run, so it could not see the
level and gave 0.27 percent where the transistors gave 1.65 (tt, fresh-clone CI at b28dd4d).
The block runs now hold a reference chain of their own (tap, load, a mux copy with channel 0
on, buffer and pads, as in the top cell), driven at the level that the tester sets. That level
is the output's, and the block runs hold every filter node at vcmref, so the reference tap is
held there too. At vdd/2, 36 mV above vcmref at tt, the model gives 2.21 percent at hi0,
against 1.65 percent on the transistors with their output 27 mV below vdd/2.

A third tap copy with every channel open now gives the tap's load in mission mode. In high mode
at tt that load is 127 to 128 fF between 190 MHz and 1 GHz, while the tap in test shows 127 fF
at 190 MHz and 120 fF at 1 GHz (the model bench's block runs at tt). The mission load is fitted
like the other loads. The two taps' inputs in test are kept as tables, because a capacitance
with its series resistance, fitted at the code-0 pole frequency, gave the test load's shift of
the code-15 cutoff the wrong sign in both modes. The mission load moved model_agreement from
0.74 to 0.35 percent at tt, from 0.70 to 0.36 percent at fast and from 0.68 to 0.79 percent at
slow, where low mode now reads 0.5 and 0.8 percent low at codes 0 and 15 (model bench at each
corner, commit 15f6732). The mission tap's mux outputs are held at vcmref in the block runs.
Left floating on an idle buffer as in the top cell, they sent the high-mode DC sweep at slow
into a transient operating point that had not ended after 8 minutes, and held they give the
same figures at tt.

nf_ctrl
-------

nf_ctrl is checked in Icarus on its RTL and on the Yosys gate netlist with the kit's cell
models (benches/logic.py and benches/nf_ctrl_tb.sv). The bench starts with the inputs
unknown, sets every pin low, and then compares all 512 input combinations with a truth table,
every copy of a mode line included. It counts every x or z output after reset and after each
vector (the reset test) as well as every output that differs from the table (the decode). We
take every pin low as the reset state (low mode, code 0, test off), since nothing upstream
defines another. Two planted faults stand in signoff/nf_ctrl.toml for the same reason as the
model fault: ctrl_sel_swap exchanges the sel codes of the bypass and common-mode channels,
and ctrl_mid_alone drives the partial shunts from mid alone, so high mode loses them. Each
gives 256 mismatches over the two views.

The mode lines carry large gate loads, so each biquad has its own lines and, within it, the
transconductors and the load cells have separate main-shunt lines (hi1, load1, hi2, load2,
each with its complement). scripts/ctrl_loads.py walks the netlists from nf_ctrl's instance
down to every gate that each output reaches and adds a wiring estimate, and synthesis gives
each output a line buffer sized for that load. The gate capacitance per area and per width
comes from a short ngspice measurement on the kit's lv models at ff, where the 0.13 um gate
is largest (NMOS 11.4 fF/um2 and 0.35 fF/um, PMOS 10.3 fF/um2 and 0.21 fF/um). Each line is
costed with a 300 um feed from nf_ctrl to the core plus one cell pitch for every cell it
reaches, at 0.173 fF/um (the stock flow's signal wire for the platform). The heaviest
lines are these.

==========  ========  ========  ========  ======
Output      Load pF   Gate fF   Wire fF   Driver
==========  ========  ========  ========  ======
load1_b     2.95      2832      118       buf_16
hi1_b       1.88      1781      102       buf_8
hi2_b       1.88      1781      102       buf_8
load2_b     1.69      1591      102       buf_8
load1       1.65      1534      118       buf_8
==========  ========  ========  ========  ======

Before the split, one hi_b line of biquad 1 carried 4.78 pF against the 4.8 pF that the
largest kit buffer (buf_16) may drive at the slow Liberty corner. The SDC sets the same
loads, and the flow runs on the same gate netlist that the SPICE benches simulate, with the
output nets marked don't-touch. Without that, the placer's buffer removal joined the copies
of a mode line into one net that no cell can drive.

The stock OpenROAD flow (scripts/flow_ctrl.sh, about a minute on one core) places and routes
the block against a 10 ns virtual clock with 4 ns of input delay and 1 ns of output delay.
OpenSTA then times it with its parasitics at the platform's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners, one at a time, with a 5 percent derate, and counts the
max-capacitance, max-slew and max-fanout violations (row flow_limit_violations). Run alone
at commit 2ab880e, the flow gave no routing or antenna violation and no limit violation at
either corner. The worst setup or hold slack was 3.09 ns at slow and 4.21 ns at fast. Note
that the flow's Liberty corners put slow at 125 C and fast at -40 C, the reverse of the
filter's corners in temperature.

Middle mode and tuning coverage
-------------------------------

With two modes the settings left a gap at every corner. The low mode's cutoffs are set by
the degeneration resistors and the bias current and hardly move over the corners (code 0
from 95 to 115 MHz), while the high mode's follow the transistors' gm, which grows 2.3 times
from slow to fast (code 0 from 550 to 1250 MHz). With an array ratio near 5 in each mode,
the low-mode code 0 sat 2 percent below the high-mode code 15 at slow and a factor of 2.2
below it at fast (run at commit 83251ca). Moving the low mode up cannot close that gap,
because at fast its code 15 would then leave the specification's 25 MHz. A third mode sits
between the two instead.

In middle mode (mode low, mid high) the main shunts open and a partial shunt of about 2
percent of their conductance ties each inner rail to its supply. Its few hundred Ohm degenerate
each inverter to about a third of its high-mode gm, and the tails and resistors of the low
mode stay in place beside it. Every load cell has its own partial shunts in proportion to its
main shunts, so Q and the common mode follow the transconductors as in the other two modes.
nf_ctrl drives the partial shunts on part and part_b in high and middle mode, so mode wins
over mid. Because the partial shunt sets the rail resistance, the middle mode's cutoffs track
the transistors less than the high mode's and more than the low mode's, and so they land
between the two at every corner.

The partial shunts were sized on the schematic cells with every shunt scaled by one factor
(``signoff sim signoff/nectunefilter.toml ac`` in a scratch copy, nf_cap extracted, the other
cells on their schematics). The worst corner for the overlap is fast at -40 C.

=====================  ===========  ============  ========================  =======================
Share of main shunts   Code 0, tt   Code 15, tt   Low code 0 over middle    Middle code 0 over high
                       (MHz)        (MHz)         code 15, fast, -40 C      code 15, fast, -40 C
=====================  ===========  ============  ========================  =======================
12 percent             710          n/r           n/r                       n/r
6 percent              552          n/r           n/r                       n/r
3 percent              406          70.3          1.19                      1.78
2 percent              327          56.0          n/r                       n/r
2.1 percent (kept)     319          56.7          1.45                      1.34
=====================  ===========  ============  ========================  =======================

(n/r: not run.) At 3 percent the middle mode's code 15 came within 19 percent of the low
mode's code 0 at fast and -40 C, while it cleared the high mode by 78 percent. At 2.1 percent
the two margins were about equal on the schematic cells. The kept row comes from the ac bench
at commit 840d086, the cells on their schematics in the same way. With every load cell drawn
and extracted and the routing estimate on the biquad nodes, the same corner gives 32.7 and
21.8 percent (``signoff sim signoff/nectunefilter.toml ac --corner fast --at temp=-40`` at
commit 2ab880e), because the extracted parasitics move the three modes' cutoffs by
different amounts.

The ac bench of the fresh-clone CI run at commit 85c9dd8 (every drawn cell extracted, the
routing estimate on the biquad nodes) gives these cutoffs in MHz over -40 to 85 C, and the
overlap rows' worst figures.

=======  ============  ============  ============  ============  ============  ============  ==========  ==========
Corner   Low 15        Low 0         Middle 15     Middle 0      High 15       High 0        Low over    Middle
                                                                                             middle (%)  over high
                                                                                                         (%)
=======  ============  ============  ============  ============  ============  ============  ==========  ==========
slow     16.1 to 16.4  90.4 to 91.7  36.0 to 39.8  200 to 222    96.9 to 98.5  532 to 537    127.4       106.7
tt       18.7 to 19.0  98.5 to 99.5  51.1 to 60.9  265 to 317    168 to 205    863 to 1041   61.8        54.7
fast     22.6 to 22.7  110 to 112    68.9 to 84.4  333 to 409    253 to 336    1211 to 1588  32.7        21.8
=======  ============  ============  ============  ============  ============  ============  ==========  ==========

The narrowest overlap is at fast and -40 C, where the high mode's code 15 rises most with the
transistors. cap_ratio is 5.45 to 5.49 at slow, 5.08 to 5.13 at tt and 4.73 to 4.78 at fast.

Each nf_gm feeds its node load and the next stage with a DC gain that sits below the design
aim of 50 in middle mode too (gmcell bench, row integrator_gain_mid), for the same cause as in
the other two modes (Integrator DC gain, where the attempts on the present circuit are
summarised). It stands in signoff/pending with the other integrator rows.

Run time
--------

To run one bench at one corner while designing, ``make sim BENCH=codestep CORNER=slow``
builds the venv if needed, draws the layout and runs ``signoff sim`` with the venv's Python
first on PATH, so the post scripts find numpy and scipy (BENCH defaults to ac, CORNER to tt,
and JOBS sets -j). The other ``signoff sim`` commands quoted in these notes, with --at or
--schematic, need build/venv/bin first on PATH in the same way.

With every drawn cell extracted the filter holds about 2400 devices, each finger its own, and
a transient spends about 85 percent of its time loading the device equations. ngspice's own
count on the cmstep deck (fast, -40 C, one low-mode run) gave 2059 timepoints for 4.05 us,
so the step limit, not the accuracy, set the step over the quiet part of the run; reltol=1e-3
instead of 1e-4 saved nothing there. The long transients therefore got longer step limits
where the figures allow it (each deck gives its comparison beside the tran line): cmstep 2 to
10 ns, startup 10 to 40 ns, codestep 1 to 4 ns in low mode and 0.5 to 1 and 2 ns in high and
middle mode, power 100 ps to 1 ns and main 200 to 400 ps. The figures moved by less than 0.1
percentage point (cm_ringing), 2 ns (start-up), 0.02 ns (code recovery), 0.1 uW (power) and
0.53 dB (main_rejection at 59.4 dB). The thd bench runs the middle mode as a job of its own
(midrun = 1), so that it goes on beside the high and low modes.

The fresh-clone CI run at commit 85c9dd8 took 47.5 minutes on 8 cores, 35 of them in the
filter's spec check, with every change above but those of power and main. With those too, the
run at commit 37d8730 took 43.5 minutes, 33 of them in the filter's spec check. Both are above
the 30 minutes that CI aims at, and the item stands in signoff/pending. The run at commit 38c3d30, which adds
the psrr bench's middle and low modes, the thd bench at slow and fast and the modestep bench,
took 45.1 minutes, 36.3 of them in the filter's spec check (one ngspice run of the slow test
path page went on beside it for 7 minutes). The thd runs at slow and fast were the last to
finish, about 13 minutes each. The run at commit 4812655 took 45.9 minutes with nothing else
running, 35.7 of them in the filter's spec check. Its modestep bench runs 2.8 us instead of
1.9 us, but the settled segments take long time steps, and one run at fast and -40 C took
136 s against 139 s before (``signoff sim ... modestep --corner fast --at temp=-40``). The planted model
fault alone reruns the model bench after a layout rebuild, and the three small configurations
run one after another once the filter's is done.

Open
----

The tuning coverage and the remaining open figures are given with the run that made them in
the README's results and in signoff/pending.

Low mode by degeneration
------------------------

The tails bounded each transconductor's differential current at about 37 uA in low mode, so
150 mVppd gave -23.4 dBc in the filter at tt. Three low-mode mechanisms were compared on one
nf_gm with its outputs held, low mode, tt, 75 mV differential peak at 25 MHz (scratch cell
bench on the schematic).

======================================  ========  =========  ==========================
Mechanism                               THD dBc   gm ratio   Note
======================================  ========  =========  ==========================
Shared rails, tails as before           -26.3     11.2       the landed design
Shared rails, three times the tails     -32.3     4.9        needs an array near 14
Four width segments, one on tails       -37.3     11.9       tails' own cut about 3
Split rails, 2.7 kOhm degeneration      -53.4     11.2       tails' own cut 4.7
======================================  ========  =========  ==========================

Each side of every integrator cell now has its own inner rails, shunts and tails, and an rppd
resistor between the sides' rails degenerates the differential signal in low mode. A bridge
switch between the sides' rails put its capacitance across the resistor and cost low-mode Q,
so each side has its own full shunt instead. The gmcell bench prints the tails' own cut (the
low-mode gm with the sides' rails joined by name) and one cell's THD. On the extracted core
(``signoff sim ... --corner tt``) thd_low was -46.8 dBc and thd -65.7 dBc, cutoff_high at slow
549.9 MHz, psrr 40.1 dB worst of 16 at tt and 32.7 dB at slow, and cm_ringing and
cmloop_margin missed at fast and -40 C (next section). With the gate capacitors of the next
section (``signoff run signoff/nectunefilter.toml`` at commit 83251ca, core extracted)
thd_low reads -48.4 dBc, thd -65.7 dBc, cutoff_high 549.9 MHz at slow and 85 C, and psrr
38.4, 33.3 and 40.4 dB worst of 16 at tt, slow and fast, which meets the design aim of 33 dB
at every corner by 0.3 dB at slow. The thd bench at the other corners (``signoff sim
signoff/nectunefilter.toml thd --corner slow,fast`` at commit 9586bc2; the specification holds
THD at tt only) gives thd_low -38.6 dBc at slow and -52.9 dBc at fast, and thd -57.8 and
-61.8 dBc.

Low-mode linearity at slow
--------------------------

The degenerated low mode gives -48.1 dBc at tt (row thd_low) but -38.3 dBc at slow, while the
high and middle modes lose far less (``signoff sim signoff/nectunefilter.toml thd --corner
C`` at commit 40bac77, every drawn cell extracted).

=======  ===========  =============  ============
Corner   High (dBc)   Middle (dBc)   Low (dBc)
=======  ===========  =============  ============
slow     -58.0        -47.0          -38.3
tt       -65.5        -57.5          -48.1
fast     -61.7        -61.7          -52.7
=======  ===========  =============  ============

One nf_gm shows the same spread (thd_cell_low -52.3 dBc at tt, -42.4 at slow and -57.7 at
fast). A scratch copy of the cell bench, one nf_gm on its schematic with its ports held at
vcmref, gives these operating points per side.

=======  ========  =============  ==========  ==========  ====================  ========
Corner   Iref      NMOS / PMOS    PMOS tail   gm          Signal peak over      THD
         (uA)      current (uA)   Vds (mV)    (mS)        bias, NMOS / PMOS     (dBc)
=======  ========  =============  ==========  ==========  ====================  ========
slow     3.08      26.6 / 25.8    82          0.71        0.52 / 0.50           -43.0
tt       4.47      46.0 / 45.4    185         0.80        0.33 / 0.32           -51.9
fast     6.09      67.6 / 67.1    278         0.89        0.25 / 0.25           -57.5
=======  ========  =============  ==========  ==========  ====================  ========

The distortion is the third harmonic, from the NMOS and PMOS halves about equally. The rppd
resistors set most of the low-mode gm, so gm moves only from 0.71 to 0.89 mS over the corners,
but the tails follow nf_bias, whose current is proportional to absolute temperature and
inversely to the rppd sheet. At ss, -40 C and wcs it is 0.69 times its tt value, and the tails
carry about 26 uA a side against 46 uA at tt. For the same input each side's signal current
then peaks at half its bias instead of a third. Headroom is the smaller part: ideal current
sources in place of the tails gained about 2 dB at the tails' own current.

Three attempts on the present low mode are recorded in doc/records/thd_corner_1.rst to
thd_corner_3.rst. The best, Iref raised by half with every degeneration resistor 1.5 times
longer, took the filter's low mode to -43.2 dBc at slow, but failed cm_ringing at fast and -40
C with 26.6 percent, because a supply step still kicks the output common mode by about 17 mV
while its settled level moves less. The row thd_low_corners stays in signoff/pending. A
low-mode bias that does not fall at cold, together with a common-mode fix for the higher
current, is what the circuit needs next.

The stretch row dynamic_range_low (41.9 dB at slow, 44.8 at tt, 46.6 at fast) has the same
cause. From tt to slow the low-mode output noise falls by 1.4 dB, while the output at -40 dBc
THD falls by 4.3 dB (model bench). At the -40 dBc input the four transconductors whose inputs
swing as much as the filter's input (about 60 mV peak) set the limit together, at -42.8 to
-46.5 dBc each, and nf_gm makes 47 percent of the noise and nf_cml 37 percent (``signoff sim
signoff/nectunefilter.toml model --corner slow`` at 40bac77). The model's DC curves are
tabulated every 20 mV, so the V1 nodes' 15 mV swing shows no distortion there.

Common mode after a supply step in the degenerated low mode
-----------------------------------------------------------

With the split rails, cm_ringing read 37.3 percent at fast and -40 C (limit 20), in low mode
at code 0, and cmloop_margin 35.2 deg (limit 45), in high mode at the same corner. Neither was
ringing in the loop. On the cmstep deck that ``signoff sim`` wrote for that corner, each
inner PMOS rail, which its shunts and tail tie to vdd, jumped about 37 mV with a 50 mV supply
step, and the nodes followed it: the output common mode rose 27 mV within 10 ns, then fell
back over about 100 ns to its settled level, only 8.5 mV above the level before the step.
The overshoot past that level is the row's figure.

Candidates, each with ideal capacitors added to the same deck (low mode, code 0); X is the
capacitance per unit of tail current (one nf_gm; nf_cml's Gmc and Gmb half each, nf_gdq1
twice, nf_gdq2 half):

=========================================================  =====  ============
Where                                                      X pF   cm_ring_pct
=========================================================  =====  ============
none                                                       0      37.3
from each side's PMOS rail to its NMOS rail                 2      37.6
from each PMOS rail to vss                                  1      19.9
from each PMOS rail to vss                                  2      8.5
middle of the PMOS resistor to vss                          1      19.3
middle of the PMOS resistor to vss                          2      15.8
middle of the PMOS resistor to vss                          4      15.7
middle of both resistors to vss                             1      14.5
middle of the PMOS resistor to vss, load cells only         4      15.8
=========================================================  =====  ============

A capacitor straight from a rail to vss also lies across the degeneration for the
differential signal (2 pF against 1.2 kOhm is a zero near 66 MHz, close to the low-mode
cutoffs), so it was not taken. The middle of each degeneration resistor carries no
differential current, and a capacitor there acts on the common mode alone. The NMOS
resistor's middle sits near 0.27 V, where a gate capacitor is not inverted, so only the PMOS
side has one. Capacitors in the load cells alone left the output common mode wandering by
about 10 mV for microseconds with the replica loop. Each cell now has about 3.9 pF of NMOS
gate (26/12 um) at the middle of its PMOS resistor, the resistor drawn in two halves.

The high-mode margin was lost to a pole above the amplifier's zero: there the amplifier drives
its 17 kOhm zero resistor in parallel with every tail gate on vbn, and in high mode the crossover
is highest (6.9 MHz at fast and -40 C). A third of the resistor and three times the
capacitor keep the zero in place and move that pole up threefold.

With the drawn nf_gm (``signoff sim signoff/nectunefilter.toml cmstep --corner fast --at
temp=-40`` and the same for cmloop), cm_ringing reads 14.0 percent and cmloop_margin 67.6 deg
(57.1 and 35.2 before). The drawn nf_gm grows from 27.2 by 79.0 um to 29.8 by 95.7 um.
