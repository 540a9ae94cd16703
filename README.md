# nectunefilter

nectunefilter is a programmable fourth-order Butterworth Gm-C low-pass filter in IHP SG13G2
for the receive channel of a time-of-flight lidar chip. Two cascaded biquads are built from a
two-mode Nauta inverter transconductor on sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to
85 C). In high mode shunt switches tie each cell's inner rails to the supplies. In low mode the
same devices act as tails, a PMOS current source from a constant-gm bias and an NMOS triode
tail whose gate is set by a replica common-mode loop. A 4-bit bridging MIM array sets the fine
step. A production test path carries the filter output, its input or the common-mode pair to a
pad, and a matched reference path lets the tester subtract pad and buffer effects.

```
 inp,inn --> biquad 1 (Q 0.54) --> biquad 2 (Q 1.31) --> outp,outn --> tap --+
               nf_gm x3, nf_gdq1,      nf_gm x3, nf_gdq2,                    |
               nf_cml x2, nf_cap x2    nf_cml x2, nf_cap x2                  v
 nf_bias, nf_cmrep, nf_cmamp (vbp, vbn)    nf_ctrl (pins)   bypass, cm --> nf_mux --> nf_buf --> padp,padn
 refp,refn --> tap copy --> nf_mux copy --> nf_buf copy --> rpadp,rpadn
```

## Results

Every figure is from `signoff run signoff/nectunefilter.toml` on the schematic (no block is
drawn yet), at the corner named.

| Figure | Limit | Measured | Bench, corner |
|---|---|---|---|
| Cutoff, high mode, code 0 | at least 500 MHz | 556 MHz (1447 at tt) | ac, slow -40 C |
| Cutoff, low mode, code 15 | at most 25 MHz | 22.6 MHz (18.6 at tt) | ac, fast 85 C |
| Attenuation at twice cutoff | at least 20 dB | 20.9 dB worst | ac, fast |
| Passband peaking | at most 1 dB | under 0.7 dB | ac, every corner |
| Supply rejection, worst of 16 | at least 30 dB | 28.7 dB, unmet | psrr, tt |
| THD, 150 mVppd at fc/4 | at most -40 dBc | -62.9 dBc | thd, tt |
| Mux off-isolation at 500 MHz | at least 40 dB | 60.0 dB | testpath, tt |
| De-embedded cutoff error | at most 5 % | 0.32 % | testpath, tt |
| Core power | at most 28 mW | 21.2 mW | power, tt |
| Test-path power | reported | 19.9 mW | power, tt |
| Passband gain at 100 MHz | -1 to 1 dB | -0.50 dB | main, tt |
| Low-mode rejection | at least 30 dB | 57.1 dB | main, tt |
| Common-mode loop phase margin | at least 45 deg | 57.6 deg worst | cmloop, fast -40 C |
| Model agreement, dynamic range | | not built | |

Unmet figures and parts not built yet are listed in signoff/pending.

## Use

The project needs the `signoff` sign-off command, ngspice 45, Yosys and the IHP SG13G2 PDK in
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows
stand in signoff/pending, it ends `SIGNOFF OPEN`.

The filter's response at typical for the four end settings, printed and plotted to
doc/response_tt.png:

    make response

The tests, as CI runs them (pytest, then `signoff run` on every configuration in signoff/,
then the pending list):

    make test

Every target builds its own Python environment in build/venv from requirements.txt on first
use, and the benches' post scripts run in it too. `signoff` runs as many simulations at once as
the machine has cores. Set `JOBS` to share the machine (`make test JOBS=2`).

Runs too long for CI are recorded in doc/, misses and failed runs included. Each page says which
command and commit wrote it, and the target exits non-zero after writing a page with a miss.

| Target | Runs | Page |
|---|---|---|
| `make input-cm` | ac with the input common mode at vdd/2 and 50 mV either side, every corner | doc/input_common_mode.rst |
| `make testpath-slow` | testpath at the slow corner, held to the typical-corner rows | doc/testpath_slow.rst |
| `make crossings` | each block's shortest bench where process, supply, temperature and passives cross | doc/crossings.rst |

## Files

| Folder | Contents |
|---|---|
| cells/ | Leaf subcircuits, one cell a file; nf_ctrl.sp is generated from rtl/ |
| netlist/ | Biquads, nf_filter and the top cell, which only instantiate leaves |
| benches/ | ngspice decks and their post scripts |
| nectune/ | Measurement code (raw-file reader, cutoff, attenuation, peaking, THD, de-embedding) |
| scripts/ | Device tables, nf_ctrl synthesis and SPICE generator, response plot, recorded runs, results table |
| doc/ | Design notes, the design review and the pages of the recorded runs |
| tests/ | pytest cases; tests/cases/ holds the decks and files that they run on, tests/faults/ the planted faults |
