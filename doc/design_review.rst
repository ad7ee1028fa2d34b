Design review
=============

The plan of wacsizer went through three reviews, and this table keeps their result: one row for
each finding, with its fix and the test or run that covers it. The first review, *wacsizer: design
review of the plan* (R1-R11), was given the requirements, the plan, the locked limits and the
sign-off manual; three reviewers each hunted one kind of failure across the whole design (ordinary
operation; limits, errors and mode changes; budgets), stopped at five serious faults, and ran small
ngspice decks on the kit's models only where one number decided a finding. The second review
(cases 1-3) read the plan against the specification and kept each case that held for the plan as
written. The review of the changes after the first sign-off (R12-R16) gave one reviewer the
requirements, the plan and the work items drafted from those changes; it worked by reading and hand
calculation. Every finding was accepted and the plan changed; no requirement or limit was eased.
The failing cases of R1-R16 are written out with their figures in the review records; the rows
below keep one line of each.

Severity, in three grades:

- **high**: a binding row or the sign-off verdict can be wrong;
- **medium**: a figure or a tool answer can be wrong without touching the verdict;
- **low**: cost or clarity.

A finding whose part is not built yet stands in signoff/pending under the row that its
covered-by cell names, until that test or run exists. The work that will build it is named in
brackets:

- steps 5-7 work: *wac_lna steps 5-7 on the whole bench input network*;
- corner-check work: *The corner check, its return to step 4, the mirror ratio and the drawn
  schematic*;
- cases work: *The sizing cases over 1-6 GHz and the scikit-rf cross-check*;
- wac_signoff work: *wac_signoff, the demo and the two README commands*.

.. list-table::
   :header-rows: 1
   :widths: 5 26 6 25 28 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - Cex for RSOPT = 50 ohm needs LG + LS near 40 nH, 60 ohm of loss at Q = 10: NF 3.97 dB,
       S11 about -8.5 dB
     - high
     - Cex for the least NF of the whole input network at ss; step 5 solves
       wT·LS = Z0 - RS - RG - R_LG - R_LS; every bench carries the inductor losses at Q = 10
     - ``benches/lna_core/network.spice``; rows nf and s11 at ss in ``signoff run``; wac_lna's
       step 4 picks Cex for the least NF at ss on the bench network (``tests/lna.test``
       lna-cex-1 to lna-cex-4, lna-run-7; the RSOPT = Z0 design of doc/lna_study.md reads 3.97 dB
       at typ); the tool's step 5: ``review:R1`` (steps 5-7 work)
     - benches and step 4 built; step 5 open
   * - R2
     - MIM at 0.9x and 1.1x with fixed inductors moves a high-Q input to 2.52 and 2.36 GHz:
       S11 -5.6 dB at 2.40 GHz (ff)
     - high
     - low-Q input (reactance under about 250 ohm); wac_lna checks S11 over the band at typ, ff
       and ss and adds Cex until it holds
     - row s11 at ff (cap bcs) and ss (cap wcs) in ``signoff run``; wac_lna's step 4 keeps only
       a Cex whose input holds S11 over the band at typ, ff (cap bcs) and ss (cap wcs)
       (``tests/lna.test`` lna-cex-2, lna-run-7); the wac_lna test of a high-Q request:
       ``review:R2`` (corner-check work)
     - block and step 4 built; high-Q test open
   * - R3
     - equal M1 and M2, VCAS = VDD: M1's VDS 0.23 V at ss, S21 down about 3.9 dB
     - high
     - headroom first: VGS2 + VDSsat1 + 50 mV <= 1.14 V by a wider M2; replica-cascoded mirror
     - op bench prints vds_m1_v, vds_m3_v and mirror_ratio at each corner; rows idd and s21 at
       ss; headroom table in doc/lna_core-first-cut.md; wac_lna's step 4 widens M2 until it
       holds at the lowest supply (``tests/lna.test`` lna-headroom-1, lna-headroom-2, lna-run-5)
     - built
   * - R4
     - an open EN floats to an operating point, the envelope equals its own final value, t_en
       reads about 0 and the fault is never caught
     - high
     - weak pull-down MNEN (open EN means off); t_en against the EN-high reference run; no
       settling or no 20 dB off-state prints the window length
     - ``tests/py/test_t_en.py``: test_settles, test_never_settles, test_on_before_en,
       test_just_inside_and_just_past_one_us and five more; fault ``en_open`` in ``signoff run``
     - built
   * - R5
     - a VGS sweep to VDD puts the fT peak at ss, 85 C (VGS 1.20 V) on its last point
     - medium
     - sweep drain current density 0.005-0.8 mA/um with the gate up to 1.6 V; a pick at the
       sweep's edge is an error
     - ``tests/char.test`` char-run-2 (wac_char at ss, 85 C: peak fT inside the sweep, 0.29
       decade below its top in doc/char.md), char-extreme-4 to char-extreme-6 (an extreme on
       either end fails)
     - built
   * - R6
     - a source resistor with ``temp=16.85`` is noisy at 317 K: a true 3.40 dB reads 3.58 dB
     - high
     - noiseless source (``noisy=0``), F = 1 + inoise^2/(4·k·T0·Rs) with T0 = 290 K
     - ``tests/py/test_noise_formula.py``: test_attenuator_noise_figure (3 and 6 dB at -40,
       27, 85 C), test_hand_figures_differ_enough; wac_char's noise factor:
       ``tests/noise.test`` noise-factor-1, noise-attenuator-1 (3 dB at -40, 27, 85 C)
     - built
   * - R7
     - the kit model (rfmode=0) and the extraction carry no gate resistance: NF reads about
       0.2 dB low
     - high
     - RG of equation (1) from sizing.json in series at RFIN in every RF bench, noisy
     - ``tests/kit.test`` kit-rg-1 to kit-rg-6; the noise bench prints rg_ohm
     - built
   * - R8
     - CACE and its fallback fail while ``signoff run`` passes: wac_signoff exits 0 beside the
       old datasheet
     - medium
     - delete the old datasheet first; exit non-zero naming the step
     - ``review:R8`` (wac_signoff work)
     - open
   * - R9
     - ngspice 45 runs two threads whatever OMP_NUM_THREADS says: 19.1 s CPU over 10.2 s wall
     - low
     - ``set num_threads=1`` in every run folder and in ``[spice] init``; budgets on 2 cores
     - ``[spice] init`` of signoff/lna_core.toml; wac_char's run folders (``tests/spice.test``
       spice-rundir-1); ``.ci/run`` and wac_char timed under ``taskset -c 0,1`` (doc/ci.md,
       doc/char.md)
     - built
   * - R10
     - ten sizing cases each re-run the characterisation
     - low
     - the cases read one committed characterisation over 1-6 GHz
     - ``char/sg13_lv_nmos.json`` over 1-6 GHz, written by ``make char`` and regenerated by CI;
       the cases that read it, under 8 min on 2 cores: ``review:R10`` (cases work)
     - characterisation built; cases open
   * - R11
     - LD tuned to DRN's device capacitance alone: Cout's shunt part pulled the output to about
       1.6 GHz
     - high
     - step 7 counts Cdb, Cgd of M2, the MIM bottom plate and Cout's reflected part
     - project row ``s21_peak`` in signoff/lna_core.toml (peak within 5% of 2.44 GHz at typ);
       step 7 in the tool: ``wac_lna:*`` (steps 5-7 work)
     - block built; tool open
   * - case 1
     - after a new sizing the old netlist and GDS still agree, LVS passes, and the datasheet
       describes another schematic
     - high
     - wac_signoff rebuilds schematic, netlist and layout from sizing.json first and stops
       naming a failed step
     - ``wac_signoff:*`` (wac_signoff work)
     - open
   * - case 2
     - wac_lna's ``-q 20`` written into the sign-off benches halves the inductor loss: about
       0.4 dB of NF at ss
     - high
     - Q = 10 fixed in network.spice (``q_ind``); values.spice carries no Q; ``-q`` reaches only
       wac_lna's own benches
     - ``tests/benches.test`` benches-q-1 to benches-q-3; the ``-q`` option: ``wac_lna:*``
       (steps 5-7 work)
     - benches built; tool open
   * - case 3
     - char/<dev>.json is named by device only: a run at another L or VDS is reused for the
       0.13 um core
     - medium
     - every condition stored, one file per condition set, reuse only when all match
     - ``tests/char.test`` char-stem-1 (a file named by its conditions), char-run-3 (device, L,
       Wf, fingers, VDS, corners with their temperatures and frequencies stored); wac_lna reuses
       one only when device, L, Wf, fingers, VDS, the corner's process and temperature match and
       its frequencies cover f0, and runs wac_char otherwise (``tests/lna.test`` lna-char-1,
       lna-run-10)
     - built
   * - R12
     - the 50 fF at LG's gate end is in no equation: LG 15% long, f0 2.29 GHz, S11 -8.6 dB at
       2.48 GHz (typ)
     - high
     - LG and LS solved on the whole chained bench input network; lumped result printed beside
     - ``review:R12``: predicted ZIN against the tool's sp deck at 2.44 and 6 GHz (steps 5-7
       work); Re{ZIN} of the cases (cases work)
     - open
   * - R13
     - the step-6 check is fixed at 2.40-2.48 GHz: at ``-f0 1e9`` S11 reads about -0.2 dB and
       never passes
     - medium
     - band f0·(1 +- 1.64%), sweep f0·(0.94-1.07); the sign-off benches keep 2.40-2.48 GHz
     - ``review:R13``: the tool's sp deck and corner check at 1 and 6 GHz (steps 5-7 and
       corner-check work)
     - open
   * - R14
     - a widened M1 at 0.074 mA/um sized from J_OPT's per-um figures: gm 1.5x high, LS 33% short
     - medium
     - the per-J table at every corner, frequency and VDS, interpolated at the core's J
     - the per-J table in ``char/sg13_lv_nmos.json`` (``tests/char.test`` char-run-4);
       ``review:R14``: gm and Cgs interpolated at 0.074 mA/um against an operating point of
       40 x 1 um (steps 5-7 work)
     - table built; tool open
   * - R15
     - CI on 2 cores adds up to 52-58 min against the plan's budget
     - medium
     - one ngspice per corner for the sizing loop, a coarse J grid refined once, one shared
       sizing in the tests
     - ``review:R15``: wac_lna timed under ``taskset -c 0,1`` (corner-check work; steps 1-4 alone
       are timed in doc/lna_study.md); the cases' time (cases work); ``.ci/run`` in doc/ci.md
     - open
   * - R16
     - the bias branch counted in ``-idd 3e-3`` with a 1:10 mirror leaves a 2.73 mA core:
       NF 3.56 dB at the slow-hot crossing
     - medium
     - mirror ratio a sizing parameter (core >= 95% of ``-idd``); least IDD printed when none
       holds
     - ``review:R16``: a core of at least 2.85 mA for the user's request, a 2 mA request
       (corner-check work)
     - open
