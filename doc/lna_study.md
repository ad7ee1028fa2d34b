# lna_core under a 3 mA budget: steps 1-4 of the sizing

This study follows `wac_lna` through the first four of the paper's seven steps for the user's
request, an inductively degenerated cascode core for 2.44 GHz from a 1.2 V supply and 3 mA, and
shows why the paper's step 4 cannot be taken literally at this frequency and budget. Every figure
below comes from one run unless it says otherwise:

    tclsh scripts/wac_lna.tcl -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50

on a clean clone of commit e345615 (the "study run"). Its printed report and the `sizing.json` it
wrote are the sources; figures marked "hand" are worked out here from them.

## What the tool simulates

Each design of step 4 is simulated in ngspice on a schematic-level circuit: M1 and M2 of the kit's
sg13_lv_nmos, Cin and Cex as the kit's cap_cmim, and around them the bench network of
`benches/lna_core/network.spice` (100 fF at the pad, 50 fF at each inductor end, each inductor in
series with w0·L/Q at Q = 10, RG of equation (1) in series at RFIN, noisy at the corner
temperature). Two things differ from the sign-off benches: M1's gate is biased from an ideal
source through 10 kohm, set by bisection at each corner so that M1 takes exactly the core current
(the mirror comes with the corner-check work), and M2's gate sits at VDD directly.

For each design the tool first measures the core's Y parameters at f0 between RFIN, SRC and DRN
at typ, then solves LG and LS for ZIN = 50 ohm at the pad on that network, and LD and Cout for the
L-match of DRN's tank to the load. It then simulates the whole circuit at typ, ff (cap bcs) and
ss (cap wcs): S11 over f0·(1 ± 1.64%), S21 and NF at f0, NF from a noiseless source at 290 K.
These LG, LS, LD and Cout serve the comparison; steps 5-7 (the next work) will size them for the
core.

## Steps 1-3

| step | figure | value | how |
|---|---|---|---|
| 1 | M1's VDS at typ, first pass | 0.495 V | headroom run on the committed characterisation at 0.45 V |
| 1 | characterisation VDS | 0.50 V | nearest 50 mV; the tool ran wac_char at 0.50 V, 2.44 GHz, typ, for 1 and 2 um fingers |
| 1 | J_OPT at typ, 2.44 GHz | 0.1331 mA/um | least NFmin over the per-J table |
| 1 | NFmin at J_OPT | 0.090 dB | kit's default model, no gate resistance |
| 2 | fMAX at J_OPT, 1 um / 2 um fingers | 70.7 / 64.0 GHz | rfmode=1 |
| 2 | NFmin at J_OPT, 1 um / 2 um | 0.090 / 0.087 dB | |
| 2 | Wf | 1 um | the figures disagree, so the default stays |
| 3 | cascode fT, LM = 0 | 43.9 GHz | 10 x 1 um at J_OPT under 50 x 1 um (the core's M2/M1 of step 4) |
| 3 | best LM·Nf, cascode fT there | 8 nH, 48.9 GHz | sweep 0-16 nH |
| 3 | S21 change at f0 from that LM | +0.035 dB | 381 pH in the chosen design of step 4, bench network, typ |
| 3 | LM | omitted | under the 0.5 dB rule |

At 2.44 GHz the cascode's fT is 18 times f0, so the paper's middle inductor, which resonates the
middle node near fT, buys nothing at f0: it raises the cascode's fT by 11% and S21 at f0 by
0.035 dB. The rule is read on the whole circuit, not on the cascode alone. While this was built,
a rule read on the cascode's |y21| at f0, drain shorted, gave about a third of the whole
circuit's change (0.021 dB against 0.070 dB at LM·Nf = 16 nH, working-tree runs of the test that
became lna-run-12, before e345615). Which part of the circuit adds the rest is not separated; in
the circuit LM also sits between M1's drain and the input's Cgd1 path. The 2 um fingers lose 10% of fMAX to their longer gate
fingers (the RF model's gate resistance) and gain 0.003 dB of NFmin, which does not see that
resistance.

## Headroom (design review R3)

At the lowest supply of the locked corners (ss, 1.14 V, 85 C) the tool asks
VGS2 + VDSsat1 + 50 mV <= VDD, with VCAS = VDD and M1 at the core current, and widens M2 until it
holds. VDSsat1 is the model's own saturation voltage (PSP `vdss`).

| M2/M1 | 1 | 1.5 | 2 | 2.5 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|---|
| VGS2 + VDSsat1 + 50 mV at ss (V) | 1.421 | 1.306 | 1.253 | 1.215 | 1.190 | 1.153 | 1.127 | 1.107 |

M2 is 105 x 1 um, five times M1. With that M2:

| corner | VDD (V) | VGS2 (V) | VDSsat1 (V) | VDS1 (V) | margin (mV) |
|---|---|---|---|---|---|
| typ | 1.20 | 0.692 | 0.349 | 0.508 | 109 |
| ff | 1.26 | 0.674 | 0.338 | 0.586 | 198 |
| ss | 1.14 | 0.715 | 0.362 | 0.425 | 13 |

M1 at 0.136 mA/um saturates at 0.36 V at ss, which is why M2 must be wide: the first cut's M2 of
three times M1 held at 0.074 mA/um, where VDSsat1 was 0.295 V (*lna_core: the first cut*,
Cascode headroom).

## Why J_OPT and RSOPT = Z0 cannot both hold under the budget

The paper's step 4 sizes M1 for RSOPT = Z0 at J_OPT. At 2.44 GHz RSOPT·W is 13526 ohm·um, so
50 ohm needs 271 um, and at J_OPT that is a 36.1 mA core: twelve times the budget. At 60 GHz the
paper's 90 nm device has 1200 ohm·um, so 50 ohm takes about 24 um (*Algorithmic Design of CMOS
LNAs and PAs for 60-GHz Radio*, section II-A); RSOPT grows about as 1/f, and the same rule at
2.44 GHz asks for about 25 times the width.

Under the budget the core gets IDD·N/(N + 1) = 2.857 mA with a 1:20 mirror, so M1 is 21 x 1 um at
0.136 mA/um, and its optimum source impedance is 643 + j2190 ohm (hand: the per-J table's
RSOPT·W and XSOPT·W at 0.136 mA/um divided by 21 um). A noiseless Cex from gate to source leaves Gopt, Rn and
NFmin alone and moves Bopt by -w0·Cex (*CMOS Low-Noise Amplifier Design Optimization Techniques*,
Nguyen et al.); 74.6 fF brings RSOPT to 50 ohm, with XSOPT 635 ohm. That source needs about 41 nH
of series inductance between pad and gate (hand: 635 ohm / w0), whose loss at Q = 10 is about
63 ohm, more than Z0 itself. The tool finds no LG and LS that bring Re{ZIN} under 65 ohm for this
Cex. This is the failing case of design review R1.

The chosen design instead takes Cex for the least NF of the whole input network at ss, the
inductor losses at the corner temperature included, among the Cex values whose input holds S11
<= -10 dB over the band at typ, ff and ss. The device then sees a source far from its own optimum
(RSOPT 6.7 ohm), but LG falls to 14.7 nH and its loss to 22.5 ohm (hand: w0·LG/Q), and that
trade wins.

## The three designs

| | paper (RSOPT = Z0 by W) | RSOPT = Z0 by Cex | chosen |
|---|---|---|---|
| M1 | 271 x 1 um | 21 x 1 um | 21 x 1 um |
| M2 | 1355 x 1 um | 105 x 1 um | 105 x 1 um |
| J (mA/um) | 0.1331 | 0.1361 | 0.1361 |
| Cex (fF) | none | 74.6 | 251.7 |
| RSOPT (ohm, characterisation with the closed form) | 49.9 | 50.1 | 6.7 |
| LG, LS (nH) | 9.79, 0.222 | 30.62, 0.440 (no match) | 14.66, 0.789 |
| LD (nH), Cout (fF) | 2.71, 687.5 | 11.96, 236.5 | 12.40, 227.3 |
| IDD at typ (mA) | 37.87 | 3.000 | 3.000 |
| NF typ / ff / ss (dB) | 1.48 / 1.17 / 1.77 | 3.97 / 3.28 / 4.63 | 2.77 / 2.13 / 3.65 |
| S21 typ / ff / ss (dB) | 25.08 / 25.73 / 23.97 | 19.66 / 20.70 / 17.31 | 16.28 / 17.27 / 13.84 |
| S11 worst over the band, typ / ff / ss (dB) | -21.8 / -19.7 / -21.3 | -10.3 / -10.4 / -8.6 | -22.3 / -12.1 / -12.4 |

For the RSOPT = Z0 Cex there is no match, so the tool takes LS from the lumped equation (5)
without the losses, as the paper would (w_T·LS = Z0 - RG), and LG for Im{ZIN} = 0 on the bench
network. Its NF of 3.97 dB at typ and S11 of -8.6 dB at ss match what design review R1 found
with a scratch `.noise` deck for a 20 x 1 um device at 2.7-3 mA (3.97 dB at 27 C, S11 about
-8.5 dB).

The Cex grid runs from 25 fF to 1.6 pF in steps of 2^(1/3). Below 125.7 fF no LS brings Re{ZIN}
to 50 ohm; the NF at ss has a flat minimum:

| Cex (fF) | 125.7 | 159.2 | 200.2 | 251.7 | 317.7 | 401.1 | 505.3 |
|---|---|---|---|---|---|---|---|
| LG (nH) | 23.22 | 20.15 | 17.32 | 14.66 | 12.16 | 9.87 | 7.82 |
| NF at ss (dB) | 4.00 | 3.81 | 3.69 | 3.65 | 3.73 | 3.95 | 4.30 |
| S11 worst of typ, ff, ss (dB) | -10.2 | -10.8 | -11.4 | -12.1 | -12.8 | -13.6 | -14.3 |

The total capacitance at the gate for the chosen Cex is about 0.28 pF (hand: 21 um at 1.45 fF/um
of Cgg plus Cex), an input reactance of about 230 ohm at f0: just under the 0.3-0.6 pF that the
plan expected, and inside its reactance of under about 250 ohm.

## Where the chosen design sits

Against the specification's rows at ss, the chosen design holds S21 (13.84 dB against 12) and S11
(-12.4 dB; -12.1 dB at ff, the worst corner), and misses NF by 0.15 dB (3.65 dB against 3.5). With
M1 at J_OPT and the whole 2.857 mA, no Cex of the grid brings NF at ss under 3.5 dB. The first
cut's hand sizing went the other way, 40 x 1 um at 0.074 mA/um, and read 2.86 dB at ss with the
sign-off's own benches on the schematic, though with a 1:10 mirror and 3.3 mA (*lna_core: the
first cut*, Schematic figures). Under a fixed current a wider M1 gives more gm per mA, and with Cex
in the input its larger Cgs costs little. The next step is the corner check's return to step 4
with M1 wider at the same current, which the corner-check work builds; this study's figures are
its starting point.

## Across the specification's ranges

Steps 1-4 were run for the user's current at the corners of the specification's ranges (1-6 GHz,
1.1-1.3 V), with three more requests: the review's failing cases for low supplies (1.15 V at
2.5 mA, design review R17) and for M1's VDS loop (5.8 GHz, 1.3 V, 5 mA, R18), and the lowest
supply that wac_lna takes (0.9 V). Each ran as

    tclsh scripts/wac_lna.tcl -f0 F0 -vdd VDD -idd IDD -z0 50

from a fresh folder of its own, on a clean clone of commit 31711b2, five side by side on this
machine's 8 cores (the "range runs"). Every one was sized; none stopped in step 1 or step 4.

| f0 (GHz) | VDD (V) | IDD (mA) | J_OPT (mA/um) | M1 at J_OPT, sized | J (mA/um) | M2/M1 | margin at ss (mV) | char. VDS (V), passes | NF typ / ss (dB) | S21 typ / ss (dB) | S11 worst (dB) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.1 | 3 | 0.1214 | 24, 30 | 0.0952 | 5 | 0 | 0.45, 1 | 2.53 / 3.32 | 18.23 / 15.79 | -11.4 | 9.7 |
| 1 | 1.2 | 3 | 0.1319 | 22, 22 | 0.1299 | 5 | 25 | 0.50, 2 | 2.70 / 3.64 | 17.45 / 14.79 | -11.2 | 14.1 |
| 1 | 1.3 | 3 | 0.1319 | 22, 22 | 0.1299 | 2.5 | 30 | 0.50, 3 (cycle) | 2.69 / 3.62 | 17.86 / 15.12 | -11.2 | 19.0 |
| 2.44 | 0.9 | 3 | 0.0975 | 29, 87 | 0.0328 | 6 | 6 | 0.35, 2 | 2.13 / 2.60 | 16.15 / 15.01 | -16.2 | 17.1 |
| 2.44 | 1.1 | 3 | 0.1220 | 23, 29 | 0.0985 | 6 | 11 | 0.45, 1 | 2.59 / 3.31 | 16.65 / 14.57 | -12.6 | 10.6 |
| 2.44 | 1.15 | 2.5 | 0.1331 | 18, 23 | 0.1035 | 4 | 6 | 0.50, 2 (cycle) | 2.75 / 3.57 | 16.08 / 13.79 | -12.2 | 15.8 |
| 2.44 | 1.2 | 3 | 0.1331 | 21, 21 | 0.1361 | 5 | 13 | 0.50, 2 | 2.77 / 3.65 | 16.28 / 13.84 | -12.1 | 13.9 |
| 2.44 | 1.3 | 3 | 0.1331 | 21, 21 | 0.1361 | 2.5 | 19 | 0.50, 2 | 2.75 / 3.62 | 16.88 / 14.34 | -12.1 | 13.7 |
| 4 | 1.1 | 3 | 0.1220 | 23, 29 | 0.0985 | 6 | 11 | 0.45, 1 | 2.63 / 3.34 | 14.94 / 13.10 | -14.6 | 10.8 |
| 4 | 1.2 | 3 | 0.1326 | 22, 22 | 0.1299 | 5 | 25 | 0.50, 2 | 2.77 / 3.58 | 15.01 / 12.88 | -13.8 | 13.3 |
| 4 | 1.3 | 3 | 0.1326 | 22, 22 | 0.1299 | 2.5 | 30 | 0.50, 3 (cycle) | 2.73 / 3.53 | 15.76 / 13.56 | -13.9 | 19.0 |
| 5.8 | 1.3 | 5 | 0.1322 | 36, 36 | 0.1323 | 2.5 | 25 | 0.50, 3 (cycle) | 2.38 / 3.03 | 16.61 / 14.77 | -17.8 | 20.1 |
| 6 | 1.1 | 3 | 0.1213 | 24, 30 | 0.0952 | 5 | 0 | 0.45, 1 | 2.72 / 3.37 | 14.61 / 13.02 | -18.0 | 10.6 |
| 6 | 1.2 | 3 | 0.1321 | 22, 22 | 0.1299 | 5 | 25 | 0.50, 2 | 2.87 / 3.58 | 14.82 / 12.97 | -16.9 | 14.5 |
| 6 | 1.3 | 3 | 0.1321 | 22, 22 | 0.1299 | 2.5 | 30 | 0.50, 3 (cycle) | 2.82 / 3.51 | 15.66 / 13.70 | -16.9 | 18.5 |

"M1 at J_OPT, sized" gives M1's fingers before and after the headroom; "passes" counts the
characterisations that M1's VDS loop stood on. The chosen design's NF and S21 are the step-4
figures on the exploration decks (the ideal bias, M2's gate at VDD), not the sign-off's.

### Low supplies (design review R17)

At 1.1 V the lowest corner (ss) has 1.045 V, and with M1 at J_OPT no M2 holds the headroom: its
VDSsat1 stays near 0.36 V however wide M2 grows, so the sum ends at 1.084 V with M2 six times
M1. Step 4 then widens M1 at the same core current, by 1.25, 1.5, 2, 2.5, 3 and 4 times, and
tries every M2 again at each width; the first width at which an M2 holds is kept, and its J is
carried into steps 3 and 4. For the 1.10 V, 3 mA request (`tests/cases/lna_low_supply.json`):

| M1 | J (mA/um) | VDSsat1 at ss, M2 = 6 x M1 (V) | least VGS2 + VDSsat1 + 50 mV (V) | holds at 1.045 V |
|---|---|---|---|---|
| 23 x 1 um (at J_OPT) | 0.1242 | 0.355 | 1.084 | no |
| 29 x 1 um | 0.0985 | 0.326 | 1.034 | yes, M2 = 174 x 1 um |

The wider M1 is also the better LNA under this budget: NF at ss is 3.31 dB against 3.65 dB for
the 1.2 V request at J_OPT, because the same current buys more gm at a lower density and Cex
makes the larger Cgs cheap. At 0.9 V M1 widens three times, to 0.033 mA/um. The tool refuses a
request only when M1 four times as wide still fails; it then names the least supply for the core
current, found by running the widest M1 again at its own estimate until it moves by under 1 mV.
No request that wac_lna accepts is refused at 3 mA, since the headroom depends on the density
and not on the current; `tests/lna.test` (lna-headroom-3) reaches the refusal by narrowing the
limit to 1.25 times: at 0.9 V it names 1.089 V, and a request 5 mV above that holds while one 5 mV
below is refused.

### M1's VDS near a grid boundary (design review R18)

Characterisations stand on a 50 mV grid of VDS. Near a boundary the loop can flip: for the
5.8 GHz request the circuit sized on the 0.50 V characterisation puts M1 at 0.526 V (nearest
0.55 V), and the one sized on 0.55 V puts it at 0.519 V (nearest 0.50 V). The loop now ends on a
return to a characterisation it has already used, keeping the point of the cycle nearest the mean
of the measured VDS (0.522 V, so 0.50 V), and says so in a note; only four passes without a
settle or a cycle fail. Five of the range runs above ended on such a cycle, four of them between
0.50 and 0.55 V and the 1.15 V request between 0.45 and 0.50 V.

## Cross-checks

Each kind of figure that wac_lna reports is compared once with a second simulation or a hand
calculation in `tests/lna.test` (part of `make test`), most of them on the test's own run of the
user's request:

| figure | second opinion | agreement asked |
|---|---|---|
| RSOPT and XSOPT with Cex (closed form) | a `.noise` fit of a 21 x 1 um device with an ideal 250 fF Cex | 3%; Rn 2%, NFmin 0.01 dB |
| Cex for RSOPT = Z0 | a hand value at 644 + j2190 ohm | 74.8 fF |
| RSOPT of the paper's and the RSOPT = Z0 designs | a `.noise` fit of each design's M1 at its bias in the whole circuit at typ (51.3 and 50.1 ohm in a copy of the test that printed them) | 5% of 50 ohm |
| per-um figures and J_OPT between grid points | a table row read at its own density, the mean of two rows at their geometric mean, the 3 and 4 GHz columns weighted 0.75 and 0.25 at 3.25 GHz (the swapped weights shown to miss) | 1e-9 |
| cascode fT (step 3) | the cascode's small-signal model from the per-J table | above the model, within 20% |
| S21 change with LM (step 3) | the AC run of the same decks | 0.002 dB |
| M1's VDS at ss (headroom) | the whole circuit's operating point, with the DC drops of LS and LD; VDS1 - VDSsat1 there | 10 mV; 50 mV or more |
| S11 held at every corner | the rule recomputed from each grid design's stored S11 band; the rule alone at -10.01 and -9.99 dB | exact |
| LG and LS of the matched input | S11 at f0 at typ in the whole circuit's sp analysis | -20 dB or less |
| S21 of the designs | 2 v(RFOUT)/v(EMF) from an AC run of the noise copy | 0.05 dB at typ, ff and ss |
| NF of the designs | the sp analysis's own noise figure, referred to 290 K | 3% in F - 1 |
| IDD | the request, IDD = core current·(N + 1)/N | 0.5% |
| the pickers (Wf, Cex, the narrowest M2, the greatest) | unequal values in both orders, the first M2 holding; the least NF on either end of the Cex grid fails | exact |
| the tool's own limits (the bisection's 0.3 V bracket, the sweep's f0 point to 1 ppm, four passes of the VDS loop, a negative Cex) | a case just inside and just outside each; the f0 point on the check deck's saved output, edited | exact |

## Run time

Whole-process figures of the study command, median of five runs after one warm-up, on a clean
clone of e345615, on this machine's 8 cores and pinned to processors 0 and 1. "First" runs
begin with an empty `build/`, so the tool characterises sg13_lv_nmos at 0.50 V for both finger
widths; "again" runs find those characterisations in `build/char` (since 31711b2 the tool keeps
them in `-out`'s `char/` folder, under the caller's folder).

| run | cores | wall | CPU |
|---|---|---|---|
| first | 8 | 12.6 s | 17.7 s |
| again | 8 | 8.1 s | 13.2 s |
| first | 2 | 14.1 s | 17.7 s |
| again | 2 | 9.3 s | 13.3 s |

The stages run one after another (the characterisation, the headroom at three corners side by
side, the LM sweep, the Y parameters, the bias and the check at three corners side by side, the
LM rule), so two cores cost little. The plan's budget for a whole
request on 2 cores is 45 s (design review R15); steps 5-7 and the corner check are still to come.
