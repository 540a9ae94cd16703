Low-mode THD at slow, attempt 1: PMOS tails out of triode
=========================================================

Change
   nf_gm's PMOS tails twice as wide (112/0.5 um, ng=8), and with them nf_cmrep's replica
   tail (56/0.5 um, ng=4) and nf_bias's xp1, xp2 and xp3 (16/1 um, ng=4), so that the tail
   current stays as it was while the tails come further out of triode. The load cells, the
   test buffer reference and nf_cmamp's tail mirror were not in this run.

Run
   One nf_gm on its schematic with nf_bias, nf_cmrep and nf_cmamp, low mode, 75 mV
   differential peak at 25 MHz from 50 Ohm, gates and outputs held at vcmref (a scratch copy
   of the gmcell bench's THD run, not in the repository), slow corner.

   These runs were made on commit 40bac77. The final circuit differs in low mode only by
   nf_bias's reference at four times its width and current, with every tail current
   unchanged, and its CI run at commit 38c3d30 gives thd_low_corners -38.25 dBc at slow
   against -38.30 dBc on 40bac77.

Figures
   ========================  ==========  ============  ===============
   Design                    THD (dBc)   Tail current  PMOS tail Vds
   ========================  ==========  ============  ===============
   As drawn                  -43.0       25.8 uA       82 mV
   Tails twice as wide       -43.2       25.4 uA       83 mV
   ========================  ==========  ============  ===============

   With ideal current sources in place of nf_gm's PMOS tails (the same scratch bench with
   the ports held at vdd/2, where the drawn cell gives -42.4 dBc) the cell gave -44.3 dBc at
   the tails' own 22.9 uA and -47.7 dBc at 45.5 uA, the tt current.

Why it failed
   The tails' saturation is worth about 2 dB at most. The loss comes from the bias current
   itself, which nf_bias makes about half as large at slow as at tt while the degenerated
   gm hardly moves.
