Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and saw
only the requirements and the plan. A second review of the plan followed after the first
circuits landed. Every finding that held is listed below with the case that breaks the
design, how bad it is, the fix and the test or run that covers it.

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
       and cmloop benches); the startup rows settle vbn too. ``make input-cm`` records the
       ac bench with the input common mode at vdd/2 plus and minus 50 mV
       (doc/input_common_mode.rst).
   * - R2
     - High mode, code 0, ss, 1.08 V, -40 C. The two thresholds add up to about the supply,
       so the inverters are close to weak inversion and gm falls far below the plan's
       factor of 0.55.
     - Blocks cutoff_high
     - L chosen from the device tables at the slow corner (0.18 um, slow-to-typical inverter
       gm 0.35 at -40 C). The typical target follows from the measured ratio, and C0 was
       set small enough for 500 MHz at slow and cold.
     - Row cutoff_high at slow, -40, 27 and 85 C (ac bench, schematic until the core is
       drawn); device tables from scripts/device_tables.py (``make devtables``).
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
     - Row psrr with 16 samples at tt, slow and fast (see S1 and F2).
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
     - ``make testpath-slow``, the testpath bench at slow outside CI (doc/testpath_slow.rst).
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
     - Stretch row dynamic_range from the model bench: 55.0 dB at tt in high mode, code 0
       (fresh-clone CI at b28dd4d). Low mode reaches 34.4 dB, which no row holds; see the
       datasheet.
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
     - Run the 16 mismatch samples at all three corners, and size for the slow corner.
     - The locked psrr row now holds 16 samples at tt, slow and fast. The per-device offset
       run (``make psrr-offsets``) and the sizing attempts are in the design notes.
   * - S2
     - Mission mode, typical, with refp and refn unconnected. The reference tap copies the
       always-on tap and has no power-down, and open gates can drift to a rail.
     - Costs up to 3 mW of core power
     - The reference tap follows the mode only while test_en is high and idles on its
       low-mode tails otherwise. An nf_cmsense holds refp and refn at vcmref.
     - Power bench with refp and refn left open with their pad loads, counting vdd and
       vddt (row core_power, 22.6 mW at tt with the core extracted).

Review of the first cut
-----------------------

The first cut was reviewed against its own sign-off run (schematic, every corner).

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Startup with a bias that never starts. A stuck nf_bias settles at once, and a failed
       measure keeps the previous run's value, so the startup rows pass.
     - Row could not fail
     - Each run is judged against the operating point (bias current and output common mode
       within 10 percent at the end) and clears its measures first.
     - Rows startup_fast, startup_slow and startup_runs. A scratch run without nf_bias's
       start-up device fails both time rows (design notes, Start-up).
   * - F2
     - Supply rejection at slow, 22.8 dB worst of 16. The specification names no corner.
     - Blocks psrr
     - Longer NMOS and PMOS and a common-mode-only load on V1 of biquad 1.
     - Row psrr at every corner (31.1 dB worst at slow on the schematic).
   * - F3
     - Attenuation at fast with 0.17 dB of margin, from an integrator DC gain of 19 to 25.
     - Costs margin on atten_lo0
     - Longer devices lower go over gm.
     - The attenuation rows, at least 21.8 dB at every corner on the schematic.
   * - F4
     - nf_cap's off bits leave floating switch nodes whose junction capacitance adds to code
       0 and whose level is set by leakage.
     - Costs tuning ratio, level undefined
     - First, always-off PMOS leakers held the off nodes at vdd (cap_ratio 6.310 before,
       6.366 after at tt). A code change then swung those nodes through the whole supply
       (finding G5), so the leakers are gone: the off nodes sit at vss, the level that the on
       state holds them at, kept there by the off bit's pull-downs and the switch junctions.
     - cap_ratio printed by the ac bench; cap_code0 in nf_core.toml (312.9 fF drawn); the
       code-step rows (design notes, nf_cap off state).
   * - F5
     - The design notes cited a device-table plot that was not committed.
     - Minor
     - The plot is written to build/devtables and the notes no longer cite it.
     - Read of the design notes.
   * - F6
     - The settings leave a gap between the modes at every corner. Not a row.
     - Product gap
     - Coverage recorded at each corner. cap_ratio must not fall.
     - Datasheet, Tuning (all 32 settings from the model with the transistor end points,
       and the gap at each corner); design notes, Tuning coverage; signoff/pending.
   * - F7
     - On a fresh clone with an empty HOME, ``make response`` and ``make test`` stop without
       scipy or pytest.
     - Blocks a new user
     - The Makefile builds build/venv from requirements.txt and runs every Python step in
       it; .ci/run calls ``make test`` alone.
     - CI on a fresh clone with an empty HOME.
   * - F8
     - gmcell took abs() of the integrator gain, so a negative node conductance read as a
       large gain.
     - Row could pass a latch-prone node
     - gmcell prints the signed gain; the rows also run 16 samples at slow.
     - Rows integrator_gain_high, integrator_gain_low and their mismatch rows, pending
       with three recorded attempts each as out of reach.
   * - F9
     - The worst-case loops in cmstep, startup and cmloop kept the previous worst when a run
       stopped early.
     - A dropped case passed silently
     - Each run starts from a failing default, and the count of completed runs is a figure.
     - Rows startup_runs, cmstep_runs and cmloop_runs.
   * - F10
     - Low mode at slow and cold. The PMOS tails need about 0.15 V but get about 0.1 V, so
       low-mode gm follows the supply.
     - Costs margin on cutoff_low
     - Tails and their reference devices twice as wide.
     - fc_lo15 at slow, -40 C, at 1.06 and 1.10 V (design notes, Low-mode tails).
   * - F11
     - The README's results disagreed with the run.
     - Misleading datasheet figures
     - The results table is generated from the run's spec/values.csv by
       scripts/results_table.py.
     - ``make results`` and its tests.

Review of the drawn core
------------------------

The drawn core (nf_gm and nf_cap extracted, the other cells on their schematics) was reviewed
against its own sign-off run. The figures in the last column are from ``signoff run
signoff/nectunefilter.toml`` at commit 83251ca, core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Low mode, code 0, 150 mVppd at a quarter of the cutoff: THD -23.4 dBc at tt (-18.9
       at slow, -27.6 at fast) against -40. The tails bounded each transconductor's
       differential current at about 37 uA, so the inverters sat in weak inversion.
     - Blocks a binding row
     - Low mode by degeneration: each side of every integrator cell on its own inner rails,
       shunts and tails, with an rppd resistor between the sides' rails (design notes, Low
       mode by degeneration, with the one-cell table of three mechanisms).
     - Rows thd_low and thd (thd bench, both modes): thd_low -48.4 dBc and thd -65.7 dBc at tt; at slow and fast, which the
       specification does not hold, thd_low -38.6 and -52.9 dBc (``signoff sim ... thd
       --corner slow,fast`` at commit 9586bc2). Rows tail_cut and thd_cell_low
       (gmcell bench): tail_cut 3.57 at slow to 5.71 at fast; one cell's low-mode THD -52.3 dBc at tt, -42.4 at slow and -57.7 at fast.
   * - G2
     - Dynamic range was held at tt and in high mode only.
     - Stretch row eased
     - The model bench prints dr_db and dr_lo_db at every corner.
     - Rows dynamic_range (every corner) and dynamic_range_low (stretch, reported): dynamic_range 53.8 dB worst (fast, 85 C); dynamic_range_low 40.6 dB at slow, 43.6 at tt and 45.6 at fast, below the stretch 45 at slow and tt and listed in signoff/pending.
   * - G3
     - De-embedding was run at hi0 and lo15 only, and the model took the reference path from
       the main path.
     - Model figure optimistic; two settings unjudged
     - testpath runs hi0, hi15, lo0 and lo15; the model runs its own reference path at the
       reference's input common mode; the datasheet's test procedure drives refp and refn at
       the level read through the common-mode channel.
     - Row deembed, worst of the four settings: 0.47 percent at tt; 0.49 percent at slow. ``make testpath-slow``
       (doc/testpath_slow.rst) at the slow corner.
   * - G4
     - The load cells (nf_cml, nf_cmload, nf_gdq1, nf_gdq2) carry 5 fF a node and nothing on
       their inner rails, and the biquads carry no routing.
     - Costs most of the margin on cutoff_high
     - The load cells are drawn (design notes, Layout) and every instance simulates their
       extracted netlists; each biquad node carries a routing estimate from a floorplan of
       the drawn cells (19 to 38 fF). Each load cell has a row of its own in nf_core.toml.
     - cutoff_high 532.2 MHz at slow and 85 C (549.9 before) against the design aim of 530,
       and cm_ringing 14.7 percent at fast and -40 C against the aim of 18 (``bash .ci/run``
       on a fresh clone of commit 85c9dd8).
   * - G5
     - Low mode, a code change: the off bits' switch nodes were leaked to vdd, and turning a
       bit on took the output common mode from 0.584 V to -0.21 V, still 0.471 V a
       microsecond later.
     - The filter is out of service for more than a microsecond after a code change
     - The PMOS leakers are gone; the off nodes sit at vss, where the on state holds them
       (design notes, nf_cap off state, and Code changes while running).
     - codestep bench, both modes at every corner and both temperature ends: rows
       code_recovery_low and code_recovery_high, code_kick_low and code_kick_high (reported)
       and codestep_runs: low-mode recovery at most 14.9 ns (slow, -40 C) against 200, high-mode at most 1.5 ns against 20, kicks up to 130 mV in low mode and 37.7 mV in high mode.
   * - G6
     - nf_ctrl drives about 6.3 pF of shunt gates on hi_b and 2.2 pF on hi while its
       synthesis and timing assume 2 pF on every output.
     - Hidden electrical violation
     - scripts/ctrl_loads.py gives each output its load from the gates it reaches and an
       estimated wire. Each biquad has its own mode lines, split between transconductors
       and load cells, and each output its own sized buffer (design notes, nf_ctrl).
     - Row flow_limit_violations (max-capacitance, max-slew and max-fanout at slow and fast):
       0, with setup or hold slack 3.09 ns at slow and 4.21 ns at fast (the same run). The
       heaviest line carries 2.95 pF against the 4.8 pF of its buf_16.
   * - G7
     - The integrator rows' out_of_reach listed sentences, which signoff reports as errors.
     - The out-of-reach record did not stand
     - Three record files a row, one per attempt (doc/records).
     - The four integrator-gain rows read as unmet and recorded out of reach: 23.4 to 50.3 in high mode and 27.0 to 63.5 in low mode over the corners, and 36.5 and 29.8 worst of 16 samples at slow.
   * - G8
     - .ci/run needed PYTHON_EXE with klayout but neither defaulted nor checked it.
     - Minor
     - .ci/run defaults PYTHON_EXE and stops with a message unless it imports klayout.
     - .ci/run on a fresh clone with an empty HOME.

Review of the middle mode
-------------------------

The middle mode changed the architecture, so it was reviewed in the same way, by a reviewer
who had no part in it and got the requirements, the plan and the change. The reviewer worked
in a copy of the project with decks of its own (middle-mode integrator gain, supply rejection
over four mismatch samples at slow, and a high to middle to low switching run at tt). Cases
that held are listed after the table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Middle mode, nf_gm into nf_cml and the next stage: DC gain 39.5 at tt, 30.3 at fast and
       85 C, 47.7 at fast and -40 C, against the design aim of 50, with no row behind it.
     - Misleading, no row of the specification
     - The gmcell bench prints gm_mid_ms and adc_mid, held by integrator_gain_mid and
       integrator_gain_mid_mismatch (16 samples at slow) as in the other modes.
     - Both rows miss for the cause of the other integrator rows and stand in
       signoff/pending.
   * - M2
     - The datasheet and README described two modes and 32 settings, had no mid pin, and
       told users of a gap. A user who ties mid high and lowers mode for low bandwidth gets
       the middle mode, 2 to 2.8 times higher in cutoff.
     - Misleading
     - Both documents describe three modes, and the datasheet's pin section has a truth table
       of mode and mid. The tuning tables are generated for the 48 settings.
     - test_datasheet.py on the generated tables; the documents were read against the pins of
       rtl/nf_ctrl.sv.
   * - M3
     - The design notes gave the kept partial-shunt width with margins from the schematic
       cells (1.45 and 1.34 at fast and -40 C), while the extracted cells give 32.7 and
       21.8 percent.
     - Minor
     - The design notes name the netlist of each figure and give the extracted overlap.
     - Rows tuning_overlap_low and tuning_overlap_mid at every corner and temperature.

Cases worked through that held, all with the drawn cells extracted: the overlap and shape of
the middle mode at slow and fast over temperature (worst at fast and -40 C, where the high
mode follows the supply most); the headroom of the partial-shunt rails (the NMOS rail 55 mV
above vss and the PMOS rail 27 mV below vdd at slow); the output common mode and its ringing
after a supply step (5.7 percent at fast and -40 C); the matching of the partial shunts (by
hand 3 to 12 mV of threshold sigma, and a middle-mode gm sigma of 0.32 percent over four
samples at slow); supply rejection in middle mode (40.4 to 53.9 dB over four samples at slow,
against 39.2 to 55.0 dB in high mode on the same samples); a switch from high to middle to low
mode (common-mode kicks of 21 and 58 mV, back within 10 mV 64 ns after the switch to low);
start-up in middle mode (0.77 us at fast and -40 C); the decode of part and rpart, and the
drive of the part lines (0.10 to 0.26 pF, each on its own buffer). The reviewer did not run
the middle-mode THD, codestep, cmloop or model benches, nor de-embedding in middle mode. The
CPU time that the middle mode adds to CI is covered by the fresh-clone run in the README.

Review of the three-mode filter
-------------------------------

The three-mode filter with its load cells drawn was reviewed cell by cell and bench by bench by
a reviewer with no part in it. Its sign-off was run on a fresh clone with an empty HOME and
PYTHON_EXE unset, and single benches were run at tt, slow and fast where a finding needed a
figure.

.. list-table::
   :header-rows: 1
   :widths: 5 32 12 25 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - Middle mode, code 0: supply rejection 27.7 dB at tt, 30.8 dB at slow and 25.3 dB at
       fast, worst of 16 samples, against 30 dB. No row held the middle or low mode. The
       partial shunts were single 0.13 um fingers, whose threshold mismatch set each rail's
       resistance to its supply.
     - The settings that cover 40 to 330 MHz missed the specification's supply rejection
     - The psrr bench runs the three modes on the same sample. An offset table in middle
       mode at slow put 57 percent of the variance on the partial shunts, which are now long
       devices (6/0.8 um NMOS and 15.5/0.52 um PMOS in nf_gm) at the same on-resistance at tt.
     - Rows psrr_mid and psrr_low, 16 samples at every corner (Supply rejection in the
       middle and low modes, in the design notes)
   * - H2
     - Low mode, code 0, 150 mVppd at a quarter of cutoff: THD -38.3 dBc at slow (-48.1 at
       tt), and dynamic_range_low 41.9 dB there. No row held THD at slow or fast.
     - Costs the low mode its linearity at slow
     - The cause is the bias: the low-mode tails carry about half their tt current at slow,
       so each side's signal current peaks at half its bias. More current with longer
       resistors reached -43.2 dBc but failed cm_ringing, so it was not kept.
     - Rows thd_corners, thd_mid_corners and thd_low_corners at slow and fast;
       thd_low_corners stands in signoff/pending with three recorded attempts
   * - H3
     - The integrator-gain records described the tail-starved low mode and shared rails, and
       the middle-mode pending entry claimed the same split as the other modes.
     - An unmet row rested on evidence from another circuit
     - Three attempts on the present circuit: Gmb's resistor length, Gmb's excess split
       between NMOS and PMOS, and the excess set in each mode with 16 samples. The last meets
       every nominal row but raises peak_hi0 at slow to 0.998 dB, so nf_gdq1 and nf_gdq2 must
       be retuned with it. The low mode's 16 samples spread wider than the gain's window.
     - Record files of the integrator-gain rows; integrator_gain_low_mismatch stands pending
       as out of reach, the other five rows without that claim
   * - H4
     - The crossings, the input common mode and the slow test path pages were from older
       circuits, and the datasheet quoted THD at slow from an earlier design.
     - Corners stated as closed on a different circuit
     - The test path de-embeds the middle mode's end settings too, and the recorded-run
       targets draw the cells before they run.
     - ``make crossings``, ``make input-cm`` and ``make testpath-slow`` at the final commit
       of the cells
   * - H5
     - The biquads' routing estimate counts wire to substrate alone. With Metal3 pair
       coupling added, fc_hi0 at slow and 85 C fell from 532.2 to 523.4 MHz.
     - Least margin on the binding row rests on an estimate
     - Draw the two biquads with their wiring and remove the estimate.
     - Open: the biquads are not drawn yet, and the item stands in signoff/pending
   * - H6
     - Mode changes while running had no row. A run at tt kicked the output common mode by
       144 mV from high to low mode.
     - A user who switches modes in operation had no promise
     - The modestep bench steps high, middle, low and back under a tone. nf_bias runs its
       reference at four times the current and width, so vbp recovers four times faster.
     - Rows mode_recovery_* and modestep_runs at every corner and both temperatures, each
       step held to the new mode's operating point; mode_recovery_mid_low misses at fast and
       -40 C (572 ns against 200) and stands in signoff/pending with its cause
   * - H7
     - The Makefile defaulted PYTHON_EXE to python3 while .ci/run used the kit's
       interpreter, and a hand-run ``signoff sim`` found no scipy. nf_gdq1's and nf_gdq2's
       comments gave resistor scales that the widths do not follow.
     - Minor
     - One default for PYTHON_EXE with a clear message where klayout cannot be imported,
       and ``make sim BENCH=... CORNER=...``; the comments give the true scales.
     - A fresh clone with PYTHON_EXE unset ran ``make response``
