Design review
=============

wacsizer has been through seven reviews. This table keeps one row for each finding: the failing
case in a sentence, its severity, the fix and the test or run that covers it. Every finding was
accepted and the plan changed to meet it; no requirement or limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - review
     - findings
     - how it worked
   * - *wacsizer: design review of the plan*
     - R1-R11
     - given the requirements, the plan, the locked limits and the sign-off manual, three
       reviewers each hunted one kind of failure across the design (ordinary operation; limits,
       errors and mode changes; budgets), with small ngspice decks on the kit's models where one
       number decided a finding
   * - the second review
     - cases 1-3
     - the plan read against the specification; each case that held for the plan as written kept
   * - the changes after the first sign-off
     - R12-R16
     - the requirements, the plan and the work items drafted from those changes, read with hand
       calculations
   * - wac_char and steps 1-4
     - R17-R20, T1-T6
     - the characterisation checked with a second simulation written apart from the project,
       steps 1-4 run on requests the project had not seen, the tests read against the
       cross-check tables
   * - steps 5-7 and the sign-off budget
     - R21-R28, T7-T9
     - steps 1-7 run on ten requests the project had not seen, each design rebuilt in a deck
       written apart from the project, the product changed to see which tests still passed, the
       start-up bench probed with slow-bias plants, the sign-off benches run with the kit's RF card
   * - the corner check
     - R29-R33, T10
     - 37 requests the project had not seen through wac_lna with the check; the tool's core for
       the user's request laid out, extracted and signed off, run at the crossings; the check's
       code changed to see which tests still passed; the documents read as a new colleague reads
       them
   * - the next-release plan
     - N1-N5
     - N5 has its row here with lna_core's sign-off budget; N1-N4 belong to blocks not begun and
       get their rows with them

The T rows are the test findings, numbered in the order of their review's list.

Severity, in three grades:

- **high**: a binding row or the sign-off verdict can be wrong;
- **medium**: a figure or a tool answer can be wrong without touching the verdict;
- **low**: cost or clarity.

A finding whose part is not built yet stands in signoff/pending under the row that its
covered-by cell names, until that test or run exists. The cell names in brackets the work that
will build it:

- closure work: *lna_core closure: the CS-width faults, the corner crossings, IIP3 and the mirror
  after extraction*;
- cases work: *The sizing cases over 1-6 GHz and the scikit-rf cross-check*;
- wac_signoff work: *wac_signoff, the demo and the two README commands*;
- regenerate work: *Step 5 after extraction in the tool, and lna_core regenerated from the
  user's command*;
- documents work: *The review table as a short table, documents true of the tree, a schematic
  that shows what lies outside the cell, and the comparison script at other frequencies*.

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
       lna-cex-1 to lna-cex-4, lna-run-7; the RSOPT = Z0 design of doc/lna_study.md reads 3.91 dB
       at typ); the tool's step 5 with the losses (``tests/lna.test`` lna-step5-1 against the
       closed form, lna-step5-2 where the losses pass Z0)
     - built
   * - R2
     - MIM at 0.9x and 1.1x with fixed inductors moves a high-Q input to 2.52 and 2.36 GHz:
       S11 -5.6 dB at 2.40 GHz (ff)
     - high
     - low-Q input (reactance under about 250 ohm); wac_lna checks S11 over the band at typ, ff
       and ss and adds Cex until it holds
     - row s11 at ff (cap bcs) and ss (cap wcs) in ``signoff run``; wac_lna's step 4 keeps only
       a Cex whose input holds S11 over the band at typ, ff (cap bcs) and ss (cap wcs)
       (``tests/lna.test`` lna-cex-2, lna-run-7), and the corner check does the same on the
       schematic core, saying so where S11 moved the pick (``tests/check.test``
       check-window-4); the high-Q request ``-q 60`` takes more Cex on both and says why
       (``tests/lna.test`` lna-r2-1)
     - built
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
     - weak pull-down MNEN (open EN means off); t_en against the EN-high reference run; an
       unsteady tail or no 20 dB off-state prints 2 us, twice the limit
     - ``tests/py/test_t_en.py``: test_settles_early, test_not_settled_in_the_tail,
       test_en_not_controlling_the_core, test_just_inside_and_just_past_one_us and the rest;
       fault ``en_open`` in ``signoff run``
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
     - the kit model (rfmode=0) carries only RINT's part of the gate resistance (2.50 ohm for
       M1) and the extraction only the poly wiring: the poly fingers, contacts and access of
       equation (1) are missing, and NF reads low
     - high
     - RG of equation (1) from sizing.json in series at RFIN in every RF bench, noisy
     - ``tests/kit.test`` kit-rg-1 to kit-rg-6; the noise bench prints rg_ohm; M1's gate
       resistance with both cards in doc/char.md, section Gate resistance
       (``scripts/rfmode_compare.sh``, R24)
     - built
   * - R8
     - CACE and its fallback fail while ``signoff run`` passes: wac_signoff exits 0 beside the
       old datasheet
     - medium
     - delete the old datasheet first; exit non-zero naming the step
     - ``review:R8`` (wac_signoff work)
     - open
   * - R9
     - ngspice 45 runs two threads a run whatever OMP_NUM_THREADS says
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
       the tool's step 7 (``tests/lna.test`` lna-step7-1: the lumped LD and Cout against the
       hand calculation, the chained ones against a solve on the core's ngspice Y parameters,
       the S21 peak of the tool's sp analysis within 5% of f0 at typ)
     - built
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
     - ``tests/benches.test`` benches-q-1 to benches-q-3; the ``-q`` option
       (``tests/lna.test`` lna-q-1: ``-q 20`` sizes other inductors, says so, and leaves
       network.spice at Q = 10)
     - built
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
     - ``tests/lna.test`` lna-step6-1 (predicted ZIN and the Im{ZIN} = 0 crossing against the
       tool's sp analysis at 2.44 and 6 GHz, 1.5% and 0.15%), lna-step6-2; Re{ZIN} of the cases:
       ``review:R12`` (cases work)
     - tool built; cases open
   * - R13
     - the step-6 check is fixed at 2.40-2.48 GHz: at ``-f0 1e9`` S11 reads about -0.2 dB and
       never passes
     - medium
     - band f0·(1 +- 1.64%), sweep f0·(0.94-1.07); the sign-off benches keep 2.40-2.48 GHz
     - ``tests/lna.test`` lna-band-1 (the check deck's sweep and band at 1 and 6 GHz), the
       6 GHz request of lna-step6-1, lna-r13-1 (the corner check's deck at 1 and 6 GHz, and
       both requests sized with S11 held over their band at every corner)
     - built
   * - R14
     - a widened M1 at 0.074 mA/um sized from J_OPT's per-um figures: gm 1.5x high, LS 33% short
     - medium
     - the per-J table at every corner, frequency and VDS, interpolated at the core's J
     - the per-J table in ``char/sg13_lv_nmos.json`` (``tests/char.test`` char-run-4);
       char-r14-1 (gm and Cgs at 0.074 mA/um against the operating point of 40 x 1 um, 2%);
       steps 5-7 read the table at M1's and M2's densities (``tests/lna.test`` lna-step5-1,
       lna-step6-1); the VDS is the 50 mV grid point nearest M1's (R18)
     - built
   * - R15
     - CI on 2 cores adds up to 52-58 min against a budget of 50 min (60 min the hard limit)
     - medium
     - one ngspice per corner for the sizing loop, a coarse J grid refined once, one shared
       sizing in the tests
     - the corner check runs one schematic deck a corner for every design of a round, its sizes
       as parameters (alterparam, reset), on a coarse grid of M1 widths refined once; wac_lna
       for the user's request timed under ``taskset -c 0,1`` (doc/lna_study.md, Run time); the
       tests share one sizing of the user's request (``tests/lna.test``); the cases' time:
       ``review:R15`` (cases work); ``.ci/run`` in doc/ci.md
     - wac_lna built; cases open
   * - R16
     - the bias branch counted in ``-idd 3e-3`` with a 1:10 mirror leaves a 2.73 mA core:
       NF 3.56 dB at the slow-hot crossing
     - medium
     - mirror ratio a sizing parameter (core >= 95% of ``-idd``); least IDD printed when none
       holds
     - the mirror drawn per design, N at least 20, IBIAS trimmed at typ for IDD = the request,
       and the core current's mismatch estimated against the IDD Monte Carlo row
       (``tests/check.test`` check-mirror-1 to -3, check-sigma-1; ``tests/mirror.test`` against
       a 30-sample ngspice Monte Carlo); the user's request keeps a core of at least 2.85 mA
       (``tests/lna.test`` lna-check-1); a 2 mA request holds the rows or prints the least IDD
       (lna-idd2-1; the search itself in check-leastidd-1 and -2); the check runs the
       crossings, ss at 1.14 V and 125 C among them (R30, ``tests/check.test`` check-corners-1)
     - built
   * - R17
     - requests at 1.10 and 1.15 V (2.5-3 mA) stop at step 4: with M1 at J_OPT, VDSsat1 is about
       0.36 V at ss and no M2 up to 6 x M1 holds the headroom
     - high
     - where no M2 holds, M1 widened at the same current (1.25 to 4 times, lower J and VDSsat1)
       and that J carried on; past 4 times the request is refused, naming the least supply
     - ``tests/lna.test`` lna-low-1 (the request of ``tests/cases/lna_low_supply.json``, 1.10 V
       and 3 mA, against its expected step-4 outcome), lna-headroom-3 (the refusal names the
       least supply; 5 mV above it holds, 5 mV below is refused); the requests over 1-6 GHz and
       0.9-1.3 V in doc/lna_study.md
     - built
   * - R18
     - a request above 5 GHz at 1.3 V and 5 mA stops: M1's VDS flips between the 0.50 and
       0.55 V characterisations
     - medium
     - a return to a characterisation tried before ends on the cycle's point nearest the mean
       of their VDS, with a note; only four passes without settling or a cycle fail
     - ``tests/lna.test`` lna-vds-1 to lna-vds-3 (a settle, two-cycles ending on either point
       in both orders, a walk that settles on the fourth pass and one that needs a fifth); the
       5.8 GHz request in doc/lna_study.md
     - built
   * - R19
     - the README's wac_char command leaves a summary in the checkout's char/; two wac_lna runs
       started at once collide in build/char/run
     - low
     - results under the caller's folder or ``-out``; ngspice runs in a folder of their own
       under it, one a run, removed after success; char/ written by ``make char`` alone
     - ``tests/char.test`` char-out-1 (the README's wac_char command from a fresh folder; the
       checkout's ``git status`` unchanged); ``tests/lna.test`` lna-out-1 (the same for
       wac_lna), lna-out-2 (two runs started at once from one folder both finish)
     - built
   * - R20
     - steps 1-4 match the input on ngspice Y parameters of the sized core; a prediction made the
       same way would compare ngspice with ngspice in the cases
     - high
     - the prediction is the characterisation's per-um figures at the core's J, scaled by W, in
       the chained network with the inductors written; a solve on the core's own Y parameters
       is printed beside as a second opinion, never the prediction
     - ``tests/lna.test`` lna-r20-1 (per-um figures moved by 10% move the predicted ZIN at
       f0 by more than 1 ohm; the check deck holds none of them); the cases' table naming the
       model: ``review:R20`` (cases work)
     - tool built; cases open
   * - T1
     - the per-J table read only at a row's own density and a characterised frequency, J_OPT
       exactly halfway: a linear or nearest-row reading and swapped weights pass
     - medium
     - read between rows and between frequencies, with the swapped weights shown to miss
     - ``tests/lna.test`` lna-char-2 (the geometric mean of two rows; 3.25 GHz, weights 0.75 and
       0.25), lna-char-3 (J_OPT at 3.25 GHz)
     - built
   * - T2
     - the S11 rule checked by reading the ``pass`` flag that the code under test sets; no S11
       just past -10 dB
     - medium
     - the rule recomputed from the stored S11 band of every grid design; the rule alone at
       -10.01 and -9.99 dB
     - ``tests/lna.test`` lna-run-7, lna-s11-1
     - built
   * - T3
     - the headroom deck's VDS1 at ss allowed 30 mV from the whole circuit's, more than the 13 mV
       margin it protects
     - medium
     - 10 mV, and VDS1 - VDSsat1 >= 50 mV at ss in the whole circuit
     - ``tests/lna.test`` lna-run-11 (6.3 mV and 56.6 mV for the user's request, read by a copy
       of the test that printed them, on the tree of commit 31711b2)
     - built
   * - T4
     - the narrowest-M2 picker never given a holding first entry: a search from index 1 passes
     - medium
     - the cases {1 0 1} and {1 1}
     - ``tests/lna.test`` lna-headroom-2
     - built
   * - T5
     - the tool's own limits (fit against sweep, roll-off, bias settle, point count, Mason's U;
       the bisection edge, the f0 point, the VDS loop, a negative Cex) have no case just past
       them
     - medium
     - a case just inside and just outside each, on edited saved ngspice output where the limit
       reads one
     - ``tests/char.test`` char-limit-1 to char-limit-12 (``tests/cases/char_run_typ.out``);
       ``tests/lna.test`` lna-edge-1, lna-f0-1 (the check deck's saved output), lna-vds-3,
       lna-cex-noise-3
     - built
   * - T6
     - the RSOPT = Z0 test compared the closed form with itself
     - medium
     - a ``.noise`` fit of M1 of the paper's and the RSOPT = Z0 designs at their bias in the
       whole circuit
     - ``tests/lna.test`` lna-run-6 (within 5% of 50 ohm)
     - built
   * - N5
     - four sign-offs do not fit the CI limit on 2 cores: lna_core's alone took 27-35 min there,
       most of it six trans of 1.4 us (t_en in the spec and in the en_open fault)
     - high
     - budgets of 15 CPU-minutes and 10 min on 2 cores a sign-off; t_en on a 40 ns reference and
       a step window of six times the slowest bias time constant (one for G1 to charge to M1's
       threshold, five to settle), worked out from sizing.json; an envelope not settled at the
       window's end prints 2 us
     - ``tests/benches.test`` benches-tau-1 to benches-tau-3 (the three time constants against a
       hand calculation), benches-window-1 to benches-window-7 (RB ten times longer asks
       1.28 us, capped at the 1 us limit); ``tests/py/test_t_en.py`` (the window rule just
       inside and outside, settled just before the window's tail, not settled in it, the window
       at the limit); ``tests/py/test_t_en_bench.py`` (the short bench against the long one at
       typ, to six digits); the CPU and wall times of ``signoff run`` in doc/ci.md
     - built
   * - R21
     - ``-f0 4.2e9 -vdd 1.25 -idd 3.5e-3`` ended in step 6 with "can't use empty string as
       operand": LG fell to zero where Re{ZIN} crossed Z0 (11 pH at 43.6 ohm, 1.4 pH at
       52.0 ohm) and the bisection passed an empty LG on
     - high
     - a Cex whose LG vanishes where Re{ZIN} crosses Z0 is unmatched, with that reason printed
       under the Cex table; the refined solve records a failure and never stops a request; any
       other failure of the written solve is one step-6 line naming the design
     - ``tests/lna.test`` lna-r21-1 (SolveInput on that request's core,
       ``tests/cases/solve_input_lg_vanishes.tcl``), lna-r21-2 (a Match that stops: the refined
       solve fails with its reason, the written one in one step-6 line), lna-r21-3 (the request
       sizes and names each unmatched Cex); ``scripts/lna_range.tcl`` over the ranges at
       2c79c4b: 189 sized, none refused or crashed (doc/lna_study.md)
     - built
   * - R22
     - the start-up script read a ringing envelope (3 dB·exp(-t/2 us)·cos(2·pi·t/53 ns)) as
       0.116 us and one drifting 0.9 dB over the window's last 20 ns as 0.016 us; a
       time-constant line with a trailing ``$`` comment or spelled ``.PARAM`` was dropped, so a
       60 ns window passed; the window had no upper bound
     - high
     - a figure only with a steady tail (the window's last fifth within +-0.5 dB of the
       reference, a fitted line moving under 0.1 dB), else 2 us; every values.spice line naming
       a time constant or ``t_en_max`` reads ``.param NAME = NUMBER`` or fails; the window
       capped at the specification's t_en limit, read from the limits file into values.spice
     - ``tests/py/test_t_en.py`` test_ringing_envelope, test_drifting_envelope,
       test_tail_band_edge, test_trend_in_the_tail, test_garbled_spellings_of_a_time_constant,
       test_missing_or_garbled_limit_fails, test_window_capped_at_the_limit,
       test_window_just_under_the_limit, test_rb_ten_times_larger; ``tests/benches.test``
       benches-window-2, -3, -6, -7, benches-limit-1 to -5
     - built
   * - T7
     - M2 read again at M1's VDS (31d6e46 undone) passed lna-step6-1, whose bound was 3% where
       doc/lna_study.md claims 1.5%; the undone code reads 2.2% at 6 GHz
     - medium
     - the bounds of the documents: 1.5% on ZIN, 0.15% on the Im{ZIN} = 0 crossing
     - ``tests/lna.test`` lna-step6-1; the undone code on the 6 GHz request reads 2.2% and
       0.17% (a copy of the tree at 2c79c4b with the change undone)
     - built
   * - T8
     - the start-up check before the EN edge passed with max changed to min or to the last
       point; the wrdata reader passed without its time-order check or with its column count
       loosened; the EN threshold moved from half to 0.999 passed
     - medium
     - a case that each changed code fails
     - ``tests/py/test_t_en.py`` test_on_before_the_edge_after_an_off_start,
       test_on_early_and_off_just_before_the_edge, test_time_going_back_fails,
       test_wrong_column_count_fails, test_slow_en_edge (each mutation applied to a copy and
       caught)
     - built
   * - T9
     - doc/ci.md says the short and the long start-up bench agree to the six digits printed;
       the test allowed one carrier period
     - medium
     - the test compares the six printed digits
     - ``tests/py/test_t_en_bench.py``
     - built
   * - R23
     - the step run raises IBIAS with EN, so a core whose enable switches stay on starts from
       zero and reads a normal t_en; the bench claimed to catch any core that EN does not
       control
     - low
     - the interface stated (the IBIAS reference follows EN; power-down measured with both
       off); the benches claim what they simulate: a core that EN cannot turn on reads 2 us,
       EN low with the reference on is not simulated
     - the comment on the sources of ``benches/lna_core/tran.sp`` (the IBIAS reference follows
       EN), the headers of ``pd.sp`` and of ``scripts/t_en.py``; fault ``en_open`` in ``signoff
       run``
     - built
   * - R24
     - the kit's RF card (rfmode=1) was nowhere compared with the sign-off's model choice; its
       RGO of 40 ohm counts once an instance, so M1 drawn as one instance reads 42.6 ohm
     - low
     - the sign-off's sp and noise benches at typ and ss on the extracted and the schematic
       netlist, as signed off and with rfmode=1 and RG = 0, M1's gate resistance read beside;
       the reason for rfmode=0 with equation (1) in doc/char.md, section Gate resistance
     - ``scripts/rfmode_compare.sh`` (a study run outside CI) at fd72be1: on the extracted
       netlist rfmode=1 gives M1 3.58 ohm against 1.07 + 2.50 ohm, NF +0.03 dB and S11 worst
       -13.15 to -12.01 dB at ss (Cgg +27%); one 40-finger instance 42.58 ohm, NF +1.01 dB at
       ss; ``tests/py/test_rfmode_compare.py``
     - built
   * - R25
     - a two-cycle of M1's VDS loop kept 0.50 V for a VDS of 0.467 V and printed "the nearest
       50 mV"; doc/lna_study.md bounded the distance at 25 mV
     - low
     - the report names the kept VDS, its distance and the rule that kept it; the study states
       the cycle case and the sweep's largest distance (26 mV)
     - ``tests/lna.test`` lna-vds-4 (both wordings), lna-range-2; doc/lna_study.md
     - built
   * - R26
     - a fresh clone's ``make benches`` reran the characterisation: the clone's file times made
       ``char/*.json`` look older than their sources
     - low
     - ``schematic``, ``benches`` and ``char`` run only when asked for, never from file times;
       the netlist and the benches read the committed files as they are; CI's up-to-date step
       (``make -B schematic benches char``, then ``git diff``) checks them
     - ``tests/py/test_make.py`` (``make -n`` with every source newer through ``-W``: benches,
       schematic, netlist, layout, guard-ring, test-py and views run no characterisation, char
       does); ``make -n benches`` on a fresh clone prints only the bench values
     - built
   * - R27
     - at ``-idd 50e-3`` the run ended with "RSOPT = Z0 by Cex: ... Cex would be negative"
     - low
     - that column stays empty with its reason; the chosen design goes on
     - ``tests/lna.test`` lna-r27-1 (the 50 mA request sizes; its report and sizing.json give
       the reason)
     - built
   * - R28
     - two KLayout builds at once broke each other: the kit's PCell library loads its
       preprocessed modules through fixed names in the temporary folder, and ``make demo`` on a
       fresh clone ended SIGNOFF FAIL when the guard_ring_deleted fault's build lost its file
     - high
     - every KLayout run of the project (``make layout``, kit-fact-4 in tests/kit.test, the kit
       PCell case of tests/py/test_guard_ring.py) gets a TMPDIR of its own, removed after it
     - ``scripts/layout_race.sh 8 6`` (a study run outside CI): 6 and 5 of 48 builds failed on
       clones of 2c79c4b, 0 of 48 (and 0 of 240 over 30 rounds) with the change of 5edcc4a;
       doc/ci.md, section Layout builds at once; ``tests/py/test_layout_race.py``
     - built
   * - R29
     - the tool's core for the user's request, laid out and extracted as sized, fails the
       sign-off: S11 -8.46 dB at ss and the S21 peak at 2.30 GHz; the input resonance falls by
       120 MHz and the output's by 160 MHz
     - high
     - step 5 after extraction is part of the tool's flow; the committed core is regenerated
       through it
     - ``review:R29`` (regenerate work)
     - not built
   * - R30
     - the width walk stopped on a 0.70 dB S21 dip at 42 fingers and kept 35, the narrowest
       margin; after extraction that core read NF 3.503 dB at ss, 1.14 V, 125 C and S11 above
       -10 dB at the bcs crossings
     - high
     - the check runs the locked corners and eight crossings; the walk runs for every request
       in sqrt(2) steps while the smallest margin grows, up to eight times, and keeps the
       largest smallest margin; LG is placed for the largest smallest S11 margin over every
       corner
     - ``tests/check.test`` check-walk-1 to -5, check-margin-1 and -2, check-corners-1 and -2,
       check-widths-1, check-place-1; ``tests/lna.test`` lna-check-2, lna-place-1 and -2; the extracted pass
       with the same rule: ``review:R29``
     - built
   * - R31
     - eight of 37 requests read "all hold" at 4.03-5.00 mA against the 4 mA row; eight more
       read IDD + 3 sigma 4.09-4.63 mA against idd_mc, unchecked
     - high
     - IDD at every corner and IDD + 3 sigma are checked rows; a budget that breaks either is
       lowered to the largest that holds both, and the report says so
     - ``tests/check.test`` check-idd-1 to -3, check-budget-1; ``tests/lna.test`` lna-budget-1
       (5 mA and 4 mA), lna-check-1
     - built
   * - R32
     - the check and ``signoff sim --schematic`` read S11 -14.6 against -12.80 dB at ff and
       -13.0 against -14.76 dB at ss on the same schematic
     - medium
     - a second simulation names each term: CIN's bottom plate on G1 (10.6 fF), which the
       extracted core holds and the schematic netlist lacks, accounts for all of it
     - ``bash scripts/check_bench_terms.sh`` (a study run outside CI), table in doc/lna_study.md;
       ``tests/py/test_check_bench_terms.py``
     - built
   * - R33
     - ``scripts/tool_core_compare.sh`` runs the 2.44 GHz benches on requests at 1.06 and
       5.8 GHz and then crashes on them
     - low
     - refuse a request whose f0 is not the benches' in one line
     - ``review:R33`` (documents work)
     - not built
   * - T10
     - four mutations of the check pass every test (S11Misses with <, WalkRow reading ff, IDD
       - 3 sigma, the two-nets check probing one end); six tests compare the tool with itself
     - medium
     - a case with hand-set figures for each mutation, each mutation a deliberate test-bug
       patch; the six tests rewritten with expected values written out; lna.test's requests
       run with a job count
     - ``tests/mutations/*.patch`` applied to a copy by ``tests/py/test_mutations.py``
       (check-misses-3; check-margin-1, where WalkRow's mutation now reads ff for every
       corner of the margin; check-idd-3; schematic-check-7); lna-check-1 and -2,
       lna-least-1, lna-idd2-1, lna-run-7, schematic-netlist-3 rewritten
     - built
