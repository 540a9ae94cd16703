Low-mode THD at slow, attempt 3: less tail current, or capacitance on the rails
===============================================================================

Change
   Attempt 2 with nf_bias's resistor at 30 or 32.5 um (1.3 and 1.2 times the present
   current), and attempt 2 with a capacitor from each PMOS rail of every nf_gm to vss.

Run
   The cmstep deck that ``signoff sim signoff/nectunefilter.toml cmstep --corner fast --at
   temp=-40`` wrote for attempt 2, cut to its low-mode run at code 0, with the extracted
   netlist edited for each variant (not in the repository). nf_cmamp's tail is as in
   attempt 2 unless named. The capacitors are ideal. With every size of attempt 2 set back
   this deck gives 14.6 percent, against 14.7 for the present circuit in the fresh-clone CI
   run at commit 37d8730.

   These runs were made on commit 40bac77. The final circuit differs in low mode only by
   nf_bias's reference at four times its width and current, with every tail current
   unchanged, and its CI run at commit 38c3d30 gives thd_low_corners -38.25 dBc at slow
   against -38.30 dBc on 40bac77.

Figures
   ====================================================  ===========
   Variant                                               cm_ring_pct
   ====================================================  ===========
   Attempt 2 with every size set back                    14.6
   Attempt 2                                             26.6
   Attempt 2, 1.3 times the present current              33.6
   Attempt 2, 1.2 times the present current              33.1
   Attempt 2, PMOS resistors at their present length     25.2
   Attempt 2, every resistor at its present length       25.2
   Attempt 2, capacitors at the middles 1.5 times        26.6
   Attempt 2, nf_cmamp's tail at 1.5 times               27.3
   Attempt 2, 2 pF from vbp to vdd                       26.7
   Attempt 2, 0.12 pF on each nf_gm PMOS rail            21.6
   Attempt 2, 0.3 pF on each nf_gm PMOS rail             17.5
   ====================================================  ===========

Why it failed
   A smaller increase of the current left the settled common-mode level still closer to
   the level before the step, and the row got worse. Only capacitance on the rails held the
   row, and a capacitor from a rail to vss lies across the degeneration for the
   differential signal (design notes, common mode after a supply step in the degenerated
   low mode). Attempt 2 had already taken atten_lo0 to 20.9 dB, so this variant was not
   drawn and its response was not simulated.
