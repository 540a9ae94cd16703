Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw
only the requirements and the plan. A second review of the plan followed after the first
circuits landed. Every finding that held is listed below with the case that breaks the
design, how bad it is, the fix and the test or run that covers it. Where that run is not
built yet, the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Low mode, fast, 85 C. With the PMOS tail as the source and the NMOS tail in triode,
       every node settles near vss plus an NMOS Vgs at the low current, about a third of
       vdd, while the input sits at vdd/2. Gm1 drifts from Gm4 and the DC gain and Q move.
     - Blocks cm_level and every low-mode row
     - A replica loop (nf_cmrep, nf_cmamp) drives the NMOS tail gates so that the low-mode
       level equals the high-mode trip point. The NMOS tail is a small long device that
       stays in triode.
     - Rows cm_level and cmloop_margin at every corner and both temperature ends (cmstep
       and cmloop benches); the startup rows settle vbn too. The recorded ac run with the
       input common mode at vdd/2 plus and minus 50 mV is not built yet.
   * - R2
     - High mode, code 0, ss, 1.08 V, -40 C. The two thresholds add up to about the supply,
       so the inverters are close to weak inversion and gm falls far below the plan's
       factor of 0.55.
     - Blocks cutoff_high
     - L chosen from the device tables at the slow corner (0.18 um, slow-to-typical inverter
       gm 0.35 at -40 C). The typical target follows from the measured ratio, and C0 was
       set small enough for 500 MHz at slow and cold.
     - Row cutoff_high at slow, -40, 27 and 85 C (ac bench, schematic until the core is
       drawn); device tables from scripts/device_tables.py with doc/device_tables.png.
   * - R3
     - Code 0 at V1 of biquad 1. One load per transconductor puts about 6.25 inverter gate
       capacitances on the node and the ratio formula left out the off switches.
     - Costs margin on cutoff_high and the tuning range
     - One shared nf_cml per node. MIM bottom plates face the switch nodes. The ratio
       budget counts the off switches.
     - ac rows at both end codes in both modes. The ac bench prints cap_ratio (code 0 over
       code 15 cutoff in high mode) and mode_ratio (high over low mode at code 0).
   * - R4
     - Production test, typical, high mode, code 0, channel 0. The buffer's input pair hangs
       on the filter's output node and slows the filter by 15 to 30 percent with test on,
       which neither the reference path nor a probe in the same run can show.
     - Blocks the intent of deembed
     - An always-on tap (nf_gm into a self-connected nf_gm) between the output and channel 0,
       copied at the head of the reference path. The core probe is taken with test_en low.
     - Rows deembed and mux_isolation (testpath bench).
   * - R5
     - psrr at tt, worst of 16 samples. Summed over every inverter, the differential ripple
       is 24 to 31 dB below the supply ripple, and weak inversion at ss and -40 C makes it
       worse.
     - Blocks psrr at about even odds
     - Supply rejection budgeted device by device, PMOS area chosen before C0.
     - Row psrr with 16 samples at tt; the project's own row psrr_corners with 16 samples
       at slow and fast (see S1).
   * - R6
     - main_gain at typical. An integrator DC gain of 30 takes 0.78 dB of the 1 dB window.
     - Costs margin on main_gain
     - Integrator DC gain of at least 50, with every node's net conductance positive at
       every corner.
     - Row main_gain; the gmcell bench prints the transconductor's gm in both modes and the
       integrator DC gain.
   * - R7
     - cmstep in low mode. The settled common mode barely moves with the supply, so
       overshoot in percent of its own step divides by nearly zero.
     - A locked row fails on its definition
     - cm_ring_pct is the excursion past the settled value in percent of the 50 mV step.
     - Row cm_ringing (cmstep bench).
   * - R8
     - Test path at ss, 1.08 V, -40 C. Transmission gates and the buffer pair sit below
       threshold at mid-rail and the path's pole falls to tens of MHz.
     - Costs margin; the rows are at typical
     - Gates and buffer input devices at L of 0.5 um, where the reverse short-channel effect
       lowers Vt.
     - A recorded slow-corner testpath run outside CI. Not built yet as a make target.
   * - R9
     - main_tuning compared the 100 MHz tone in high mode against low mode, so a dead low
       mode also passed.
     - Row could not fail on a dead low mode
     - The main bench carries a 2 MHz and a 100 MHz tone, and main_rejection is the low-mode
       rejection of 100 MHz against 2 MHz.
     - Row main_rejection at every corner.
   * - R10
     - Dynamic range at code 0, typical. The inverter noise needs at least 1.4 pF per side
       for 300 uVrms, which costs power.
     - Costs margin (stretch row)
     - kT/C floor in the budget, L chosen on power per gm as well.
     - Stretch row dynamic_range from the model. Not built yet.
   * - R11
     - Start-up with a 100 us ramp may approach the per-run time-out.
     - Minor
     - The slow ramp is 20 us.
     - Row startup_slow.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Supply rejection at ss, 1.08 V, -40 C. The requirement names no typical-only
       exception, and ripple turns differential in proportion to Vt mismatch times
       d(ln gm)/dVgs, which grows two to eight times in weak inversion.
     - Can block psrr at the slow corner
     - Run the 16 mismatch samples at all three corners.
     - Project row psrr_corners: psrr.psrr_db at least 30 dB, 16 samples at slow and fast.
   * - S2
     - Mission mode, typical, with refp and refn unconnected. The reference tap copies the
       always-on tap and has no power-down, and open gates can drift to a rail.
     - Costs up to 3 mW of core power
     - The reference tap follows the mode only while test_en is high and idles on its
       low-mode tails otherwise. An nf_cmsense holds refp and refn at vcmref.
     - Power bench with refp and refn left open, counting vdd and vddt (core_mw).
