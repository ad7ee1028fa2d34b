# lna_core under a 3 mA budget: the seven steps of the sizing

Here we follow `wac_lna` through the paper's seven steps for the user's request, an inductively
degenerated cascode core for 2.44 GHz from a 1.2 V supply and 3 mA. At this frequency and budget
the paper's step 4 cannot be taken literally, and steps 5 and 6 must be solved on the whole bench
network rather than by the paper's lumped equation. Every figure
below comes from one run unless it says otherwise:

    tclsh scripts/wac_lna.tcl -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50

on a clean clone of commit 31d6e46 (the "study run"). Its printed report and the `sizing.json` it
wrote are the sources; figures marked "hand" are worked out here from them. The corner check came
later. Its sections name the runs of the same command that they come from: the "check run", on a
clean clone of commit 5103400, the corner check with its crossings and walk as it stands, and the
run on a clean clone of 7caf3d7, the first corner check, where an older figure is kept.

## What the tool simulates

Each design of step 4 is simulated in ngspice on a schematic-level circuit: M1 and M2 of the kit's
sg13_lv_nmos, Cin and Cex as the kit's cap_cmim, and around them the bench network of
`benches/lna_core/network.spice` (100 fF at the pad, 50 fF at each inductor end, each inductor in
series with w0·L/Q at Q = 10, RG of equation (1) in series at RFIN, noisy at the corner
temperature). In steps 1-4 two things differ from the sign-off benches: M1's gate is biased from
an ideal source through 10 kohm, set by bisection at each corner so that M1 takes exactly the core
current, and M2's gate sits at VDD directly. The corner check then simulates the whole schematic
core, mirror and enable switches included (The corner check, below).

cap_cmim has no bottom plate, so the tool's decks add each MIM's Metal5 plate to substrate where
the layout puts it (Cin's on G1, Cex's on SRC, Cout's on RFOUT), 7.136 aF/um² and 27.5 aF/um of
edge from the kit's Magic extraction rules: 10.1 fF under the chosen design's 30 um Cin.

For each design, steps 5-7 solve LG, LS, LD and Cout on that network with the core built from the
characterisation: M1 and M2 from their per-um figures at their own densities, scaled by their
widths (design review R20). The tool then simulates the whole circuit at typ, ff (cap bcs) and ss
(cap wcs): S11 over f0·(1 ± 1.64%) on a sweep of f0·(0.94-1.07), S21 and NF at f0, NF from a
noiseless source at 290 K. It also measures the core's Y parameters in ngspice at typ and solves
the same network on them; that "refined" solve is printed beside and never written.

## Steps 1-3

| step | figure | value | how |
|---|---|---|---|
| 1 | M1's VDS at typ, first pass | 0.495 V | headroom run on the committed characterisation at 0.45 V |
| 1 | characterisation VDS | 0.50 V | nearest 50 mV; the tool ran wac_char at 0.50 V, 2.44 GHz, typ, for 1 and 2 um fingers |
| 1 | J_OPT at typ, 2.44 GHz | 0.1331 mA/um | least NFmin over the per-J table |
| 1 | NFmin at J_OPT | 0.090 dB | kit's default model, whose only gate resistance is RINT's |
| 2 | fMAX at J_OPT, 1 um / 2 um fingers | 70.7 / 64.0 GHz | rfmode=1 |
| 2 | NFmin at J_OPT, 1 um / 2 um | 0.090 / 0.087 dB | |
| 2 | Wf | 1 um | the figures disagree, so the default stays |
| 3 | cascode fT, LM = 0 | 43.9 GHz | 10 x 1 um at J_OPT under 50 x 1 um (the core's M2/M1 of step 4) |
| 3 | best LM·Nf, cascode fT there | 8 nH, 48.9 GHz | sweep 0-16 nH |
| 3 | S21 change at f0 from that LM | +0.033 dB | 381 pH in the chosen design of step 4, bench network, typ |
| 3 | LM | omitted | under the 0.5 dB rule |

At 2.44 GHz the cascode's fT is 18 times f0, so the paper's middle inductor, which resonates the
middle node near fT, buys nothing at f0: it raises the cascode's fT by 11% and S21 at f0 by
0.033 dB. The rule is read on the whole circuit, not on the cascode alone. While this was built,
a rule read on the cascode's |y21| at f0, drain shorted, gave about a third of the whole
circuit's change (0.021 dB against 0.070 dB at LM·Nf = 16 nH, working-tree runs of the test that
became lna-run-12, before e345615). Which part of the circuit adds the rest is not separated; in
the circuit LM also sits between M1's drain and the input's Cgd1 path.

The 2 um fingers lose 10% of fMAX to their longer gate fingers (the RF model's gate resistance)
and gain 0.003 dB of NFmin, which does not see that resistance.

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
RSOPT·W and XSOPT·W at 0.136 mA/um divided by 21 um). A noiseless Cex from gate to source leaves
Gopt, Rn and NFmin alone and moves Bopt by -w0·Cex (*CMOS Low-Noise Amplifier Design Optimization
Techniques*, Nguyen et al.); 74.6 fF brings RSOPT to 50 ohm, with XSOPT 635 ohm. That source needs about 41 nH
of series inductance between pad and gate (hand: 635 ohm / w0), whose loss at Q = 10 is about
63 ohm, more than Z0 itself. The tool finds no LG and LS that bring Re{ZIN} under 63 ohm for this
Cex. This is the failing case of design review R1.

The chosen design instead takes Cex for the least NF of the whole input network at ss, the
inductor losses at the corner temperature included, among the Cex values whose input holds S11
<= -10 dB over the band at typ, ff and ss. The device then sees a source far from its own optimum
(RSOPT 6.7 ohm), but LG falls to 14.3 nH and its loss to 22.0 ohm (hand: w0·LG/Q), and that
trade wins.

## The three designs

| | paper (RSOPT = Z0 by W) | RSOPT = Z0 by Cex | chosen |
|---|---|---|---|
| M1 | 271 x 1 um | 21 x 1 um | 21 x 1 um |
| M2 | 1355 x 1 um | 105 x 1 um | 105 x 1 um |
| J (mA/um) | 0.1331 | 0.1361 | 0.1361 |
| Cex (fF) | none | 74.6 | 251.7 |
| RSOPT (ohm, characterisation with the closed form) | 49.9 | 50.1 | 6.7 |
| LG, LS (nH) | 9.64, 0.234 | 29.97, 0.461 (no match) | 14.32, 0.863 |
| LD (nH), Cout (fF) | 2.70, 656.0 | 11.96, 234.4 | 12.36, 226.0 |
| IDD at typ (mA) | 37.87 | 3.000 | 3.000 |
| NF typ / ff / ss (dB) | 1.46 / 1.15 / 1.76 | 3.91 / 3.23 / 4.57 | 2.77 / 2.12 / 3.66 |
| S21 typ / ff / ss (dB) | 24.87 / 25.48 / 23.79 | 19.55 / 20.51 / 17.25 | 16.02 / 16.88 / 13.69 |
| S11 worst over the band, typ / ff / ss (dB) | -22.1 / -20.6 / -20.4 | -10.6 / -10.6 / -8.9 | -22.3 / -12.3 / -12.7 |

For the RSOPT = Z0 Cex there is no match, so the tool takes LS from the lumped equation (5)
without the losses, as the paper would (w_T·LS = Z0 - RG), and LG for Im{ZIN} = 0 on the bench
network. Its NF of 3.91 dB at typ and S11 of -8.9 dB at ss match what design review R1 found
with a scratch `.noise` deck for a 20 x 1 um device at 2.7-3 mA (3.97 dB at 27 C, S11 about
-8.5 dB).

The Cex grid runs from 25 fF to 1.6 pF in steps of 2^(1/3). Below 125.7 fF no LS brings Re{ZIN}
to 50 ohm; the NF at ss has a flat minimum:

| Cex (fF) | 125.7 | 159.2 | 200.2 | 251.7 | 317.7 | 401.1 | 505.3 |
|---|---|---|---|---|---|---|---|
| LG (nH) | 22.72 | 19.70 | 16.92 | 14.32 | 11.88 | 9.65 | 7.65 |
| NF at ss (dB) | 3.96 | 3.78 | 3.68 | 3.66 | 3.76 | 3.98 | 4.34 |
| S11 worst of typ, ff, ss (dB) | -10.5 | -11.0 | -11.6 | -12.3 | -13.0 | -13.7 | -14.3 |

The total capacitance at the gate for the chosen Cex is about 0.28 pF (hand: 21 um at 1.45 fF/um
of Cgg plus Cex), an input reactance of about 230 ohm at f0: a low-Q input, under the 250 ohm
that design review R2 asks for.

## Where the chosen design sits

Against the specification's rows at ss, the chosen design holds S21 (13.69 dB against 12) and S11
(-12.7 dB; -12.3 dB at ff, the worst corner), and misses NF by 0.16 dB (3.66 dB against 3.5). With
M1 at J_OPT and the whole 2.857 mA, no Cex of the grid brings NF at ss under 3.5 dB. The first
cut's hand sizing went the other way, 40 x 1 um at 0.074 mA/um, and read 2.86 dB at ss with the
sign-off's own benches on the schematic, though with a 1:10 mirror and 3.3 mA (*lna_core: the
first cut*, Schematic figures). Under a fixed current a wider M1 gives more gm per mA, and with Cex
in the input its larger Cgs costs little. The corner check's return to step 4, below, finds the
same.

## The corner check

Before anything is written, wac_lna simulates its designs on the schematic core: the 17 devices
that `sizing.json` gives the schematic, the layout and LVS (M1 to M4, RB in rppd, Cin, Cex, Cout,
the decoupling MIMs, the enable switch, its inverter and the pull-downs), each MIM with its
bottom plate, in the bench network with IBIAS from a current source and EN at VDD. The check runs
typ first and trims IBIAS there so that IDD, the current from VDD plus IBIAS, is the budget; every
other corner follows with that IBIAS, as the sign-off benches hold it. Cex is picked again on the
schematic, the least NF at ss among the seven grid points around step 4's pick that hold S11 at
typ, ff and ss, and the window grows where the least lands on its edge. One deck a corner carries
every design of a round, its sizes as parameters.

### Corners and crossings

Each width's pick then runs at the three locked corners and at eight crossings of them. A
crossing takes its process, supply, temperature and passive corners from the corners of the
limits file, so the code holds no supply or temperature of its own:

| crossing | devices | VDD at a 1.2 V request | temperature | rppd and MIM |
|---|---|---|---|---|
| ss_hot | ss | 1.14 V | 125 C (hot) | wcs |
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low_vdd | ff | 1.14 V | 125 C | bcs |
| ff_hot | ff | 1.26 V | 125 C | bcs |
| ss_res_cap_bcs | ss | 1.14 V | 85 C | bcs |
| ff_res_cap_wcs | ff | 1.26 V | -40 C | wcs |
| typ_cap_bcs | tt | 1.20 V | 27 C | typ rppd, bcs MIM |
| typ_cap_wcs | tt | 1.20 V | 27 C | typ rppd, wcs MIM |

They hold the closure work's crossings and the ones that bound the review's extracted cores. All
eleven run side by side for every width of the walk; none is left to a subset of the widths.

The rows are S11 over f0·(1 ± 1.64%), NF and S21 at f0, and IDD, at every one of them, and IDD at
typ plus three sigmas of the mirror's mismatch against the idd_mc row (design review R31). The
smallest margin of a design is the least, over the S11, NF and S21 rows and every corner, of its
distance inside the limit in dB.

### LG on the corners' spread

The chained solve of step 6 sets Im{ZIN} = 0 at f0 at typ. The MIMs at bcs move the input's
resonance up and at wcs down, so the check then places LG for the largest smallest S11 margin over
all eleven corners (design review R30); LS and the rest stay as solved. It needs no more
simulation: each corner's sweep gives ZIN at the pad at the solved LG, and the impedance behind
LG, Zb = 1/(1/ZIN - jw(Cpad + Cend)) - (jw·LG + R_LG), does not depend on LG, which carries no DC.
S11 for LG scaled by any factor follows exactly, and we search 0.90-1.10 in 0.25% steps. NF and S21
at the placed LG are interpolated on an 11-point grid (0.90-1.10 in 2% steps) that the same decks
simulate with `alter`, which costs about 0.08 s a design and corner against the deck's 0.4 s of
models and operating point. The kept design is then simulated once more at its placed LG at every
corner. In the check run the placement's S11 lies within 0.01 dB of the decks' own S11 at all 121
grid points, and the figures at the placed LG within 0.02 dB of the second run (`tests/lna.test`
lna-place-1 and -2).

For the user's request the spread is bound by the bcs and wcs passives against each other:
ss_res_cap_bcs at -16.70 dB and ff_res_cap_wcs at -16.86 dB, and LG moves 1.5% down, from 8.35 to
8.23 nH, for a smallest S11 margin of 6.70 dB.

### The walk

The return to step 4 runs for every request. M1 is made wider at the same current with M2 held,
in sqrt(2) steps up to eight times its first width, three widths a round, and the walk goes on
while the smallest margin grows by more than 0.01 dB, the report's resolution. It keeps the width
of the largest smallest margin, the narrower of two within 0.01 dB. A dip of one row between two
widths does not stop it, as it stopped the first check at 35 fingers, where S21 at ss fell 0.70
dB while NF went on falling. A round can simulate up to two widths past the stop; the report
prints them and never keeps them.

For the user's request (check run):

| M1 (x 1 um) | 21 (J_OPT) | 30 | 42 | 59 | 84 | 119 | 168 (kept) |
|---|---|---|---|---|---|---|---|
| J (mA/um) | 0.1364 | 0.0968 | 0.0682 | 0.0492 | 0.0341 | 0.0242 | 0.0170 |
| mirror 1:N, M3 fingers | 21, 1 | 30, 1 | 21, 2 | 29.5, 2 | 21, 4 | 23.8, 5 | 21, 8 |
| Cex (fF) | 251.7 | 251.7 | 317.7 | 317.7 | 317.7 | 317.7 | 251.7 |
| LG solved, placed (nH) | 14.32, 14.32 | 13.75, 13.75 | 11.04, 11.02 | 10.39, 10.39 | 9.55, 9.53 | 8.58, 8.51 | 8.35, 8.23 |
| IDD at typ + 3 sigma (mA) | 3.47 | 3.55 | 3.47 | 3.53 | 3.44 | 3.45 | 3.40 |
| NF typ / ff / ss (dB) | 2.77 / 2.14 / 3.64 | 2.52 / 1.98 / 3.18 | 2.27 / 1.76 / 2.87 | 2.11 / 1.65 / 2.61 | 1.98 / 1.55 / 2.41 | 1.86 / 1.47 / 2.24 | 1.79 / 1.42 / 2.11 |
| S21 typ / ff / ss (dB) | 15.73 / 16.60 / 13.41 | 17.03 / 17.75 / 15.11 | 16.56 / 17.11 / 15.00 | 17.08 / 17.55 / 15.80 | 17.17 / 17.61 / 16.10 | 16.96 / 17.33 / 16.08 | 17.03 / 17.33 / 16.38 |
| S11 worst typ / ff / ss (dB) | -20.1 / -13.2 / -12.0 | -19.9 / -14.1 / -12.7 | -21.6 / -15.3 / -14.2 | -20.8 / -16.8 / -14.8 | -20.9 / -18.3 / -16.1 | -21.3 / -19.7 / -17.7 | -21.2 / -20.5 / -19.6 |
| smallest margin (dB) | -0.54 | -0.02 | 0.32 | 0.61 | 0.83 | 1.02 | 1.16 |

NF at ss_hot (ss, 1.14 V, 125 C) sets the smallest margin at every width: 4.04 dB with M1 at
J_OPT, 3.52 dB at 30 fingers, 2.34 dB at 168. The margin still grows at eight times the first
width, so the walk keeps the grid's widest, M1 168 x 1 um at 0.017 mA/um, with S21 at least
16.00 dB (ss_hot) and S11 at most -16.70 dB (ss_res_cap_bcs) over the eleven corners. IDD is
2.94-3.30 mA over them, the most at ff_hot, where the mirror's ratio moves most with the fixed
IBIAS. Laid out and extracted as sized, that core holds every row at typ, ff and ss but fails S21
at the crossings ss, 1.14 V, 125 C and ff, 1.26 V, 125 C with res and cap wcs; step 5 after
extraction is the regenerate work's (design review R29). The review's extracted 59- and
84-finger cores held NF at every crossing, and the 59-finger one held S11 there once its LG was
placed.

At 2 mA (the same command with `-idd 2e-3`, on the same clone) M1 at J_OPT is 14 x 1 um, and the
walk again goes to eight times, 112 x 1 um, holding every row at every corner and crossing.

Over the ranges we ran 16 requests, f0 of 1, 2.44, 4.2 and 6 GHz at 1.1 and 1.3 V and 2 and 5 mA,
each `scripts/wac_lna.tcl` from its own folder, four at a time on 8 cores, at d3f802a. All 16 were
sized; none was refused or stopped. The kept core's smallest margin runs from 0.01 dB (6 GHz,
1.1 V, 2 mA, M1 40 x 1 um) to 1.40 dB, set by NF at ss_hot in 11 requests, by NF at
ff_hot_low_vdd in 4 and by S21 at ss_hot in one (6 GHz, 1.3 V, 2 mA). Below 6 GHz every walk
reached eight times its first width; at 6 GHz it stopped at 40-100 fingers. LG moved from -2.75%
to +1.0% of its solved value, never to the span's edge. Each request took 43-176 s there.

### The IDD rows as a ceiling

IDD at every corner and IDD + 3 sigma are rows like the others, and a budget that breaks either
is lowered: by the worst ratio of limit to figure, 0.1% more, then sized again, until both hold.
The report prints each step with the row that set it, and the request beside the budget used.
On the same clone:

| request | first sizing misses | lowered to | then | sized at | IDD + 3 sigma |
|---|---|---|---|---|---|
| 5 mA | IDD at every corner (5.50 mA at ff_hot), IDD + 3 sigma 5.54 mA | 3.608 mA | IDD + 3 sigma 4.05 mA | 3.556 mA | 3.99 mA |
| 4 mA | IDD 4.41 mA at ff_hot and four more corners, IDD + 3 sigma 4.47 mA | 3.572 mA | IDD + 3 sigma 4.01 mA | 3.555 mA | 3.99 mA |

The second step is needed because the narrower M1 of a smaller budget has a wider spread. Both
requests end with M1 200 x 1 um, eight times the first width at 3.56 mA. The eight 5 mA requests
of the sweep above end at 3.48-3.58 mA, IDD + 3 sigma at 4.00 mA or under.

A request that no width holds is refused in one line, after the designs tried are printed, with
the least IDD that holds S11, NF and S21: steps 1-4 and the check run again as requests at the IDD
row's limit of 4 mA and then at four halvings of the ratio between the last miss and the least
hold. The IDD rows set the ceiling of that search, not its floor. At 0.6 mA (same clone) the
probes read 0.761 and 0.856 mA missing NF at ss_hot and 0.964 mA holding, so the request is
refused with "the least IDD that holds S11, NF and S21 is about 0.96 mA". The widths move in
steps, so a budget above the least found need not hold as well.

### The mirror

The bias mirror is drawn per design. M3 takes the most whole fingers of M1's width that keep
N = W1/W3 at 20 or more, so the core keeps at least 95% of the budget (design review R16), and M4
the fingers nearest W2/N. IDD + 3 sigma comes from the kit's mismatch terms of M1 and M3 (VT
through gm/ID, the mobility factor, L and W). `tests/mirror.test` holds that estimate against a
30-sample ngspice Monte Carlo of the mirror and core: 6.68% against 6.87% simulated for the
35-finger core of the 7caf3d7 run, 4.06% against 4.00% for the first cut's mirror.

### What the check changed

- **More Cex (design review R2).** At `-q 60` the least NF at ss of step 4's grid lies at 200.2 fF,
  whose S11 reads -7.81 dB at ff; on the schematic the least is at 317.7 fF with -8.82 dB at ff.
  The check takes 800.6 fF and says so in a note on each design (run of 7caf3d7). With Q = 10 the
  least NF holds S11 and no Cex is added.
- **CDCAS follows M2.** With the first cut's 25 um decoupling MIM on VCAS, the 50 mA request's
  M2 of 1790 fingers saw a cascode gate of about 70 ohm at f0, and its S11 read -6.1 dB at typ on
  the schematic while step 4's decks, with VCAS ideal, held it (a working-tree run before
  e1b3906). CDCAS is now ten times M2's gate capacitance, and no smaller than 25 um: the 50 mA
  request's was 124.2 um square, and its S11 read -15.6 dB at worst (run of 7caf3d7, before the
  IDD rows lowered that request).
- **The start-up window.** The 7caf3d7 run's core needs one tau of its gate node before M1
  conducts, and the tran bench's five-tau window left it marginal at ss (t_en read 2 us, "not
  settled"); the window is now six taus (design review N5), and the core reads 0.073 us at ss.
- **The solved LG tunes the output's last solve.** The chained solve ended with the output solved
  once more after LG; through Cgd of the 168-finger M1 that left 3e-4 ohm of Im{ZIN} at f0. LG now
  tunes out Im{ZIN} against the output as finally solved.

### The check's S11 against the sign-off bench (design review R32)

The check and `signoff sim --schematic` simulate the same schematic core in the same bench
network, yet they disagreed on S11 by up to 1.8 dB, in opposite senses at ff and ss. To name the
terms we run the sign-off's sp, noise and op decks on the xschem netlist of the tool's core in
plain ngspice at typ, ff and ss: first as signoff runs them (the script requires them to match
`signoff sim`'s own run within 0.01 dB before anything is compared), then with each part that the
check's decks add, alone and then one after the other, beside the check's own figures from
`sizing.json`:

    tclsh scripts/wac_lna.tcl -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50
    bash scripts/check_bench_terms.sh lna_core terms

on a clean clone of 5103400 (the check run's core, M1 168 x 1 um). S11 is the worst point over
2.40-2.48 GHz; NF and S21 are at 2.44 GHz; the cumulative rows read as the last one.

| step | S11 typ / ff / ss (dB) | NF typ / ff / ss (dB) | S21 typ / ff / ss (dB) |
|---|---|---|---|
| `signoff sim --schematic` | -23.09 / -20.20 / -21.11 | 1.780 / 1.419 / 2.097 | 17.09 / 17.40 / 16.43 |
| the bench in plain ngspice | -23.09 / -20.20 / -21.11 | 1.781 / 1.419 / 2.097 | 17.09 / 17.40 / 16.42 |
| alone: CIN's plate on G1, 15.3 fF | -21.21 / -20.54 / -19.66 | 1.786 / 1.421 / 2.109 | 17.03 / 17.34 / 16.36 |
| alone: CEX's plate on SRC, 2.6 fF | -23.10 / -20.21 / -21.11 | as the bench | 17.08 / 17.40 / 16.42 |
| alone: COUT's plate on RFOUT, 2.7 fF | -23.09 / -20.19 / -21.10 | as the bench | as the bench |
| alone: the check's grid, 9 points over f0·(1 ± 1.64%) | as the bench | as the bench | as the bench |
| alone: the check's IBIAS, 138.68 uA at every corner | as the bench | as the bench | as the bench |
| alone: the check's nodeset | -23.09 / -20.20 / -21.06 | 1.780 / 1.419 / 2.095 | 17.09 / 17.40 / 16.44 |
| all six, one after the other | -21.21 / -20.53 / -19.63 | 1.786 / 1.421 / 2.107 | 17.03 / 17.33 / 16.38 |
| the check | -21.21 / -20.53 / -19.63 | 1.786 / 1.421 / 2.107 | 17.03 / 17.33 / 16.38 |

IDD reads 2.997, 3.040 and 2.981 mA at typ, ff and ss in every row and in the check. Several parts
are the same in both decks and have no row: the model sections, the temperature, VDD, RG of
equation (1), the inductor losses at Q = 10, the pad and end capacitances, NF referred to 290 K.

**One term: CIN's bottom plate.** The check adds each MIM's Metal5 plate to substrate on its
bottom net; the xschem netlist has none, because the kit's cap_cmim has no bottom plate. Step 6
sizes LG and LS with CIN's plate on G1 in place, so the bench without it has less input
capacitance and resonates higher. For the 35-finger core of 082cb5a (10.6 fF) that read 1.8 dB
worse at ff, where the resonance already lay above the band, and 1.7 dB better at ss, where it lay
below; for the check run's core, whose LG is placed on the corners' spread, it reads 1.88 dB
better at typ, 1.48 dB better at ss and 0.33 dB worse at ff. The plate also takes part of the
input current past Cgs: NF rises by up to 0.012 dB and S21 falls by up to 0.07 dB. The other
plates move no figure by more than 0.01 dB, and the nodeset moves S11 at ss by 0.05 dB, which we
did not look into further.

**The extracted core has the plates.** On a second clean clone of 082cb5a with the 35-finger
sizing copied in, we ran `make schematic netlist layout` and `signoff extract
signoff/lna_core.toml`, then widened each MIM, extracted again and summed each net's capacitance
to VSS:

| net | MIM, side drawn and widened (um) | extracted change (fF) | the check's plate formula (fF) |
|---|---|---|---|
| G1 | CIN, 31.6 and 45 | +9.05 | +8.80 |
| SRC | CEX, 12.9 and 25 | +4.52 | +4.60 |
| RFOUT | COUT, 12.35 and 25 | +5.09 | +4.76 |

So the check is the closer to the extracted core, and it stays as it is. S11 figures from `signoff
sim --schematic` carry the offset above, the -12.80 dB at ff of the next section among them. The
same extraction put 15.5 fF more on G1 than the plate, which neither the check nor the schematic
bench has: that is step 5 after extraction's work (design review R29).

## The tool's core against the hand core

We ran both cores through the sign-off's own benches on the schematic with

    bash scripts/tool_core_compare.sh build/tool_core

on a clean clone of commit 7caf3d7, whose check kept M1 35 x 1 um (the check run's core, 168 x
1 um, has not been through this script): the user's request through wac_lna into a folder, its
schematic netlisted by xschem, and `signoff sim --schematic` on a copy of the sign-off
configuration that points at that folder, beside the same benches on the committed core. The
committed core's inductors were tuned on its extracted netlist, so its own sign-off figures after
extraction are given too (*lna_core: sign-off after extraction*, the run of 8f83486).

| row | committed core, extracted | committed core, schematic | wac_lna's core, schematic |
|---|---|---|---|
| S21 at ss (dB) | 13.17 | 13.07 | 15.85 |
| S21 least of typ, ff, ss (dB) | 13.17 | 11.48 (ff) | 15.85 (ss) |
| NF at ss (dB) | 3.10 | 2.78 | 2.99 |
| NF at typ (dB) | | 2.29 | 2.42 |
| S11 worst of typ, ff, ss (dB) | -12.49 (ff) | -7.70 (ff) | -12.80 (ff) |
| IDD at typ (mA) | | 3.205 | 2.999 |
| IDD under mismatch, 30 samples (mA) | 3.25-3.64 | 3.03-3.36 | 2.61-3.60 |
| S21 under mismatch, 30 samples (dB) | 14.56-14.72 | 12.41-12.75 | 17.22-17.93 |
| t_en at ss (us) | 0.047 | 0.054 | 0.073 |
| power-down current at hot (uA) | 0.115 | 0.116 | 0.106 |
| S12 worst (dB) | -33.24 | -38.84 | -39.60 |

On the schematic the committed core misses S21 and S11 at ff: its inductors fit the extracted
netlist. wac_lna's core holds every row there with margin on S21 (3.85 dB) and S11 (2.8 dB), and
its NF at ss is 0.11 dB under the committed core's extracted figure. It is worse in three places:

- **NF on the schematic**, by 0.21 dB at ss and 0.13 dB at typ against the committed core on the
  same benches: its M1 is 35 x 1 um at 0.083 mA/um against 40 x 1 um at 0.074 mA/um, where the
  walk stopped (above).
- **IDD under mismatch**: a spread of 0.20 mA (sigma) against 0.089 mA, because its M3 is one
  finger (1:35) against four (1:10); the worst sample is 3.60 mA against the 4 mA row.
- **Start-up**, 0.073 us against 0.054 us at ss: RB with the gate node settles through 1/gm of the
  one-finger M3 (tau_gate 27.7 ns against 22.4 ns).

Extraction adds the wiring's capacitance and resistance, which moved the committed core's S11
and S21 by several dB; the tool's core is checked after extraction with the regenerate work
(signoff/pending, `wac_lna:*`).

## Steps 5-7: the inductors and Cout

The paper's step 5 sets LS from equation (5), w_T·LS = Z0 - RS - RG; step 6 adds LG to tune out
Im{ZIN}; step 7 adds LD and an output match. On the bench each inductor carries w0·L/Q of loss
at Q = 10 (design review R1), and the input sees 100 fF at the pad and 50 fF at each inductor end
(R12). The tool therefore prints the lumped equations with the losses, and writes the values
solved on the whole chained network:

| figure | lumped equations | chained network (written) | chained on the core's ngspice Y |
|---|---|---|---|
| LS (nH) | 0.480 | 0.863 | 0.861 |
| LG (nH) | 17.39 | 14.32 | 14.33 |
| LD (nH) | 13.52 | 12.36 | 12.42 |
| Cout (fF) | 205.1 | 226.0 | 227.0 |

**Step 5.** The cascode's w_T is gm1 over the gate's capacitance: 12.28 mS over Cgs1 19.8 fF, Cex
251.7 fF and Cgd1 with the cascode's Miller gain 1 + gm1/gm2, 15.1 fF, so w_T = 2π·6.82 GHz.
RS is 0: the kit's nmos card sets RSH and RSHD to 0, and its RSW1 acts inside the drain current,
which the characterised gm already carries. RG of equation (1) is 2.03 ohm. Without the losses,
as the paper has it, LS would be 1.120 nH. With them, LG + LS is fixed at 1/(w0²·C) = 17.87 nH by
the resonance, where C is the gate's 286.6 fF in series with Cin (1409 fF), so R_LG + R_LS is
fixed too at 27.4 ohm (hand: w0·17.87 nH/10), and LS = 0.480 nH. The iteration settles in two
steps for that reason.

**Step 6.** On the chained network LS grows by 80% and LG shrinks by 18%. The 50 fF at LG's gate
end sits across the core's branch, so the branch must carry more resistance for the pad to see
50 ohm: design review R12's case. With the lumped LG and
LS the chained network gives ZIN = 55.7 + j51.0 ohm at f0 and S11 -6.1 dB at the band's worst
point, with no Im{ZIN} = 0 inside the sweep (hand: the tool's network algebra on the study run's
figures, not a simulation). The chained values put ZIN at 50 + j0 ohm on the network; the tool's
own sp analysis of the whole circuit at typ reads 49.72 + j0.08 ohm, 0.6% apart, and Im{ZIN}
crosses zero at 2.4395 GHz.

**Step 7.** DRN's capacitance in the lumped tank is Cdb2 + Cgd2 of M2 (64.6 fF), LD's end cap
(50 fF) and the part of Cout that the load reflects (200.2 fF): 314.7 fF. Cout's bottom plate
sits on RFOUT in the layout and does not count here. LD = 13.52 nH resonates it; LD's parallel
loss is Rp = Q·w0·LD = 2073 ohm, and the L-match from 50 ohm needs Qm = 6.36 and Cout = 205.1 fF.
The chained solve also counts the cascode's output conductance and the path back through Cgd1,
which lower the tank's resistance: LD comes out 8.6% smaller and Cout 10.2% larger. S21 of the
sp analysis at typ peaks at 2.450 GHz, one point of the sweep's 10 MHz grid above f0 (design
review R11 asks within 5%).

The solve on the core's own ngspice Y parameters agrees with the written values within 0.5%
(LD 0.5%, the others less). It is printed as a second opinion and never written: the prediction
that the sizing cases compare with `.sp` must be the flow's model (design review R20).

### The model of the core

The chained core holds, for M1 and M2 each, gm, gmb, gds, Cgs, Cgd, Cgb, Csb and Cdb per um at
the device's density, scaled by its width, with Cin and Cex (and their bottom plates) and RB
around them. Two parts of it came from the prediction missing the simulation while this was
built:

- **gmb.** Without it, in a working-tree run before 50aedd5, the prediction at 2.44 GHz read
  49.76 - j1.56 ohm against 50 + j0, 3.2% apart. M1's source is degenerated by LS, so the body
  effect acts at the input; gmb is 14% of gm at 0.12 mA/um (typ). wac_char now reads it from the
  bulk-driven run (char/sg13_lv_nmos.json gained the column; no other figure moved).
- **M2's VDS.** M2's drain sits at VDD, so its Cdb and Cgd at its own VDS (about 0.7 V) are about
  10% under their values at M1's. With M2 read from M1's characterisation (the range runs' requests
  on a clean clone of 50aedd5), four requests were 3.0-5.1% apart, the worst at 5.8 GHz. The tool
  now reads M2 from a characterisation at the 50 mV grid point nearest VDD less M1's VDS at the
  sizing corner, run into `-out`'s `char/` when missing; the worst is now 1.5%. M2's source stands about
  0.5 V above its bulk, which no characterisation holds (VSB = 0).

M1 is read at the 50 mV grid point nearest its own VDS, so up to 25 mV away, except where M1's
VDS loop ends on a cycle (design review R18): it then keeps the cycle's point nearer the mean of
the VDS measured on each, and the circuit sized on it can put M1 further off (a review case kept
0.50 V for a VDS of 0.467 V, 33 mV away). The report prints the distance and the rule that kept
the point (R25). Over the sweep of the ranges below the largest distance was 26 mV, with 42 of
189 requests ending on a cycle.

wac_char at 0.45, 0.50 and 0.55 V (typ, 2.44 GHz, run from the working tree before 50aedd5)
puts the cost of 25 mV at about 0.9% of gm, 1.1% of Cgd, 0.8% of Cdb and 0.3% of Cgs at
0.136 mA/um, and less at lower densities.

### A request that S11 alone does not refuse

At 0.1 mA the tool sizes a core (M1 1 x 1 um, Cex 633.7 fF) whose input holds S11 at every corner
(-16.6 dB at worst) with NF 21.77 dB and S21 -17.94 dB at ss (range runs below). The lumped
step 5 has no solution there, but the chained network has one: the pad's capacitance and LG form
an L-section that lifts the input's small resistance to 50 ohm, so S11 is met by the passive
network and not by the device. Step 6 refuses only a request whose input cannot be matched at any
Cex, such as `-f0 1e9 -q 2`, where the inductor losses alone exceed Z0 (`tests/lna.test`,
lna-nosolution-1). The 0.1 mA request must be refused by the corner check's NF and S21 rows;
signoff/pending keeps it under `wac_lna:*` until then.

## Across the specification's ranges

The tool was run for the user's current at the corners of the specification's ranges (1-6 GHz,
1.1-1.3 V), with four more requests: the review's failing cases for low supplies (1.15 V at
2.5 mA, design review R17) and for M1's VDS loop (5.8 GHz, 1.3 V, 5 mA, R18), the lowest supply
that wac_lna takes (0.9 V), and 0.1 mA. Each ran as

    tclsh scripts/wac_lna.tcl -f0 F0 -vdd VDD -idd IDD -z0 50

from a fresh folder of its own, on a clean clone of commit 31d6e46, eight side by side on this
machine's 8 cores (the "range runs"). Every one was sized; none stopped.

| f0 (GHz) | VDD (V) | IDD (mA) | J_OPT (mA/um) | M1 at J_OPT, sized | J (mA/um) | M2/M1 | margin at ss (mV) | char. VDS (V), passes | NF typ / ss (dB) | S21 typ / ss (dB) | S11 worst (dB) | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.1 | 3 | 0.1214 | 24, 30 | 0.0952 | 5 | 0 | 0.45, 1 | 2.52 / 3.33 | 18.02 / 15.68 | -11.6 | 19.5 |
| 1 | 1.2 | 3 | 0.1319 | 22, 22 | 0.1299 | 5 | 25 | 0.50, 2 | 2.70 / 3.65 | 17.23 / 14.68 | -11.4 | 21.5 |
| 1 | 1.3 | 3 | 0.1319 | 22, 22 | 0.1299 | 2.5 | 30 | 0.50, 3 (cycle) | 2.68 / 3.63 | 17.62 / 14.92 | -11.4 | 33.1 |
| 2.44 | 0.9 | 3 | 0.0975 | 29, 87 | 0.0328 | 6 | 6 | 0.35, 2 | 2.12 / 2.60 | 15.81 / 14.78 | -15.9 | 34.0 |
| 2.44 | 1.1 | 3 | 0.1220 | 23, 29 | 0.0985 | 6 | 11 | 0.45, 1 | 2.58 / 3.32 | 16.37 / 14.38 | -12.8 | 21.6 |
| 2.44 | 1.15 | 2.5 | 0.1331 | 18, 23 | 0.1035 | 4 | 6 | 0.50, 2 (cycle) | 2.74 / 3.58 | 15.87 / 13.70 | -12.4 | 29.6 |
| 2.44 | 1.2 | 3 | 0.1331 | 21, 21 | 0.1361 | 5 | 13 | 0.50, 2 | 2.77 / 3.66 | 16.02 / 13.69 | -12.3 | 24.6 |
| 2.44 | 1.3 | 3 | 0.1331 | 21, 21 | 0.1361 | 2.5 | 19 | 0.50, 2 | 2.74 / 3.63 | 16.63 / 14.12 | -12.3 | 24.9 |
| 4 | 1.1 | 3 | 0.1220 | 23, 29 | 0.0985 | 6 | 11 | 0.45, 1 | 2.62 / 3.35 | 14.63 / 12.91 | -14.5 | 22.1 |
| 4 | 1.2 | 3 | 0.1326 | 22, 22 | 0.1299 | 5 | 25 | 0.50, 2 | 2.83 / 3.59 | 15.70 / 13.66 | -13.7 | 26.1 |
| 4 | 1.3 | 3 | 0.1326 | 22, 22 | 0.1299 | 2.5 | 30 | 0.50, 3 (cycle) | 2.72 / 3.54 | 15.48 / 13.35 | -13.9 | 30.3 |
| 5.8 | 1.3 | 5 | 0.1322 | 36, 36 | 0.1323 | 2.5 | 25 | 0.50, 3 (cycle) | 2.37 / 3.03 | 16.27 / 14.55 | -17.2 | 29.9 |
| 6 | 1.1 | 3 | 0.1213 | 24, 30 | 0.0952 | 5 | 0 | 0.45, 1 | 2.74 / 3.36 | 14.72 / 13.23 | -18.3 | 22.3 |
| 6 | 1.2 | 3 | 0.1321 | 22, 22 | 0.1299 | 5 | 25 | 0.50, 2 | 2.89 / 3.58 | 14.97 / 13.22 | -17.3 | 23.3 |
| 6 | 1.3 | 3 | 0.1321 | 22, 22 | 0.1299 | 2.5 | 30 | 0.50, 3 (cycle) | 2.80 / 3.50 | 15.30 / 13.45 | -16.7 | 26.9 |
| 2.44 | 1.2 | 0.1 | 0.1331 | 1, 1 | 0.0952 | 2.5 | 38 | 0.50, 2 | 18.88 / 21.77 | -15.14 / -17.94 | -16.6 | 19.4 |

"M1 at J_OPT, sized" gives M1's fingers before and after the headroom; "passes" counts the
characterisations that M1's VDS loop stood on. The chosen design's NF and S21 are the step-4
figures on the exploration decks (the ideal bias, M2's gate at VDD), not the sign-off's.
The wall times are each run's own report, with eight runs sharing the machine.

Steps 5-7 on the same runs: LS, LG and LD from the lumped equations and from the chained network,
Cout as written, and the prediction against the tool's own sp analysis at typ. "apart" is the
distance of the simulated ZIN at f0 from the predicted 50 + j0 ohm over |ZIN|; the next two
columns put the Im{ZIN} = 0 crossing and the S21 peak (on the sweep's 0.41% grid) against f0.

| f0 (GHz) | VDD (V) | IDD (mA) | Cex (fF) | LS lumped / chained (nH) | LG lumped / chained (nH) | LD lumped / chained (nH) | Cout (fF) | ZIN at f0, sp (ohm) | apart (%) | Im{ZIN} = 0 (%) | S21 peak (%) | M2's VDS (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.1 | 3 | 800.6 | 1.487 / 1.938 | 34.32 / 31.70 | 45.11 / 40.23 | 481.5 | 49.43 +0.15j | 1.2 | -0.03 | +0.0 | 0.65 |
| 1 | 1.2 | 3 | 800.6 | 1.671 / 2.151 | 34.68 / 32.04 | 48.55 / 43.78 | 457.6 | 49.65 +0.13j | 0.7 | -0.03 | +0.0 | 0.70 |
| 1 | 1.3 | 3 | 800.6 | 1.677 / 2.192 | 34.62 / 31.97 | 54.30 / 48.64 | 435.1 | 49.94 +0.06j | 0.2 | -0.01 | +0.0 | 0.75 |
| 2.44 | 0.9 | 3 | 251.7 | 0.475 / 0.736 | 12.78 / 11.17 | 6.46 / 5.70 | 356.6 | 49.37 -0.36j | 1.5 | +0.11 | +0.4 | 0.55 |
| 2.44 | 1.1 | 3 | 251.7 | 0.455 / 0.794 | 16.67 / 13.85 | 11.34 / 10.27 | 251.0 | 49.75 -0.00j | 0.5 | +0.00 | +0.0 | 0.65 |
| 2.44 | 1.15 | 2.5 | 251.7 | 0.508 / 0.897 | 17.16 / 14.16 | 14.04 / 12.87 | 220.5 | 49.36 +0.28j | 1.4 | -0.06 | +0.4 | 0.70 |
| 2.44 | 1.2 | 3 | 251.7 | 0.480 / 0.863 | 17.39 / 14.32 | 13.52 / 12.36 | 226.0 | 49.72 +0.08j | 0.6 | -0.02 | +0.4 | 0.70 |
| 2.44 | 1.3 | 3 | 251.7 | 0.485 / 0.884 | 17.31 / 14.27 | 15.92 / 14.54 | 208.2 | 49.99 +0.05j | 0.1 | -0.01 | +0.0 | 0.80 |
| 4 | 1.1 | 3 | 125.7 | 0.246 / 0.572 | 10.79 / 8.16 | 5.08 / 4.62 | 180.4 | 49.70 -0.16j | 0.7 | +0.04 | +0.4 | 0.65 |
| 4 | 1.2 | 3 | 99.7 | 0.138 / 0.476 | 13.89 / 9.67 | 6.12 / 5.59 | 162.2 | 49.90 -0.04j | 0.2 | +0.01 | +0.0 | 0.70 |
| 4 | 1.3 | 3 | 125.7 | 0.242 / 0.622 | 11.44 / 8.48 | 7.46 / 6.84 | 145.6 | 49.96 -0.29j | 0.6 | +0.07 | +0.0 | 0.75 |
| 5.8 | 1.3 | 5 | 63.4 | 0.134 / 0.398 | 7.17 / 5.08 | 3.57 / 3.19 | 127.6 | 49.65 -0.45j | 1.1 | +0.15 | +0.4 | 0.75 |
| 6 | 1.1 | 3 | 31.8 | 0.058 / 0.347 | 10.01 / 5.99 | 2.75 / 2.47 | 138.0 | 49.72 -0.32j | 0.9 | +0.09 | +0.4 | 0.65 |
| 6 | 1.2 | 3 | 31.8 | 0.021 / 0.343 | 11.70 / 6.47 | 3.14 / 2.86 | 125.7 | 49.98 -0.24j | 0.5 | +0.06 | +0.4 | 0.70 |
| 6 | 1.3 | 3 | 39.8 | 0.053 / 0.402 | 10.40 / 6.10 | 3.91 / 3.57 | 111.4 | 49.91 -0.50j | 1.0 | +0.13 | +0.4 | 0.75 |
| 2.44 | 1.2 | 0.1 | 633.7 | none / 0.854 | none / 6.94 | 19.36 / 19.07 | 171.8 | 50.01 +0.05j | 0.1 | -0.02 | +0.0 | 0.70 |

The prediction holds within 1.5% on these runs, and the crossing within 0.15%; the sweep below
finds 1.6% and 0.21% at worst. The lumped LS misses by more as f0 rises, because the pad's and the
end caps' admittances grow with it: 80% at 2.44 GHz and 16 times at 6 GHz and 1.2 V, where the
lumped LS of 21 pH is all but nothing.

### The sweep over the ranges (design review R21)

A request inside the ranges, 4.2 GHz at 1.25 V and 3.5 mA, used to end in step 6 with a bare Tcl
error: at the large-Cex end of the grid LG falls towards zero just where Re{ZIN} crosses Z0, and
the solve passed an empty LG on. Such a Cex is now unmatched, with the reason printed under the
Cex table ("LG vanishes where Re{ZIN} crosses Z0"), and the request sizes on the others. To look
for more of the kind, we ran the grid of the specification's ranges,

    tclsh scripts/lna_range.tcl -jobs 3

on a clean clone of commit 2c79c4b: f0 from 1 to 6 GHz in 0.25 GHz steps, VDD 1.10, 1.20 and
1.30 V, IDD 2, 3.5 and 5 mA, 189 requests, each from a folder of its own, three at a time beside
other work on this machine's 8 cores (1289 s in all, 18.2 s a request at the median). Each
request's end is read as sized, refused (one line naming its step) or crashed (anything else,
a wac_lna line that names no step among them):

| outcome | requests |
|---|---|
| sized | 189 |
| refused | 0 |
| crashed or an unnamed stop | 0 |

Over the 189 sized requests:

| figure | result |
|---|---|
| Cex of the grid left unmatched | 972 of 3591 grid designs, in 178 requests; 109 requests have at least one whose LG vanishes where Re{ZIN} crosses Z0 |
| predicted ZIN at f0 against the sp analysis at typ | at most 1.6% apart (1 GHz, 1.10 V, 5 mA); 1.5% or less in the other 188 |
| the Im{ZIN} = 0 crossing, predicted against simulated | at most 0.21% (6 GHz, 1.30 V, 5 mA); above 0.15% in four requests, all at 5.5 GHz or more |
| M1's VDS against the characterisation it was sized on | at most 26 mV; 42 requests ended on a cycle of M1's VDS loop |
| NF of the chosen design at ss above 3.5 dB | 63 requests, every one at 2 mA (4.29 dB at worst) |
| S21 of the chosen design at ss under 12 dB | 21 requests, every one at 2 mA (11.15 dB at worst) |

No request crashed or stopped without naming its step, so the sweep adds no test case. The NF
and S21 misses at 2 mA are the exploration decks' figures (the ideal bias, M2's gate at VDD);
they are the corner check's work, which goes back to step 4 with a wider M1 or says that the
budget cannot hold the rows.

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
| S11 held at every corner | the rule recomputed from each grid design's complex S11 over the sweep, read back through ZIN, against its band's dB figures; the rule alone at -10.01 and -9.99 dB, and -10.0, -9.99 and -10.01 dB at typ, ff and ss | 0.001 dB; exact |
| LG and LS of the matched input | S11 at f0 at typ in the whole circuit's sp analysis | -20 dB or less |
| step 5's lumped LS and LG | the closed form LS = (Z0 - RS - RG - 1/(Q·w0·C))/w_T, w_T and C worked out in the test from the per-um figures | 1e-6 |
| step 7's lumped LD and Cout | C_DRN = C0 + Qm·C_DRN/Q solved by bisection in the test | 1e-6 |
| predicted ZIN and the Im{ZIN} = 0 crossing (steps 5-7) | the tool's sp analysis at typ, at 2.44 GHz and at 6 GHz | 1.5% and 0.15%, the figures claimed above; with M2 read at M1's VDS (31d6e46 undone) the 6 GHz request reads 2.2% and 0.17% and fails; since the walk keeps M1 88 x 1 um at 6 GHz, its crossing lies 0.34% off, a listed miss (signoff/pending, `misses:step6_f0_6ghz`) |
| step 5's equation (5) | the paper's worked example (section III-B: 30 x 1 um, RG 3.3 ohm, RS 200 ohm·um/30 um, fT 87 GHz, a 40 ohm match): (40 - 6.667 - 3.3)/(2·pi·87 GHz) = 54.94 pH; the paper sized 60 pH | 0.1% of 54.94 pH |
| the written LG, LS, LD and Cout | the same network solved on the core's ngspice Y parameters | 3% (LG, LS), 5% (LD, Cout) |
| the S21 peak (step 7) | the sp analysis at typ | within 5% of f0 |
| the chained core's signs | one device stamped alone in the test: gm, gds, Cgs, and gmb adding at the source | exact |
| the prediction's source (design review R20) | per-um figures moved by 10% | ZIN moves more than 1 ohm; the check deck holds no per-um figure |
| the lumped equations without a solution, and the Im{ZIN} = 0 crossing | Q = 2 and Q = 0.01; two crossings in either order of distance, none in the sweep | exact |
| S21 of the designs | 2 v(RFOUT)/v(EMF) from an AC run of the noise copy | 0.05 dB at typ, ff and ss |
| NF of the designs | the sp analysis's own noise figure, referred to 290 K | 3% in F - 1 |
| IDD | the request, IDD = core current·(N + 1)/N | 0.5% |
| the pickers (Wf, Cex, the narrowest M2, the greatest) | unequal values in both orders, the first M2 holding; the least NF on either end of the Cex grid fails | exact |
| the tool's own limits (the bisection's 0.3 V bracket, the sweep's f0 point to 1 ppm, four passes of the VDS loop, a negative Cex) | a case just inside and just outside each; the f0 point on the check deck's saved output, edited | exact |
| the corner check's core | the xschem netlist of the schematic that wac_lna writes (`tests/lna.test` lna-check-4) | every device line, sizes included |
| IDD and the mirror ratio at typ (corner check) | the sign-off's op bench in plain ngspice on the written netlist and bench values (lna-check-5) | 0.5% |
| IDD under mismatch, the 3-sigma estimate | a 30-sample ngspice Monte Carlo of the mirror and core, at the check run's core and the first cut's mirror (`tests/mirror.test`) | sigma within 35% |
| the rows, the walk, the mirror, the Cex window, the least IDD | rows at and just past each limit, NaN, IDD and IDD + 3 sigma at 4.000 and 4.001 mA; margins set by each row with corners in both orders; margins in both orders, just inside and just past the 0.01 dB tie, an S21 dip while the margin grows; 19 and 20 fingers of M1; a least on the window's edge either side and on the grid's end; probes that miss and hold in turn (`tests/check.test`) | exact |
| IDD + 3 sigma and the lowered budget | 0.1 + 2.9·(1 + 3·0.05) = 3.435 mA worked out in the test; 5 mA scaled by 4/5.8 less 0.1% = 3.444 mA, with the two IDD rows in both orders (check-idd-3, check-budget-1) | exact |
| LG's placement | the decks' own S11 at each of the 11 grid factors at every corner (lna-place-1); the kept design simulated again at its placed LG (lna-place-2); two corners tuned by 1.04 and 0.98 times LG, in both orders, placed at 1.01, and two past the span on its edge (check-place-1) | 0.01 dB; 0.02 dB; exact |
| the crossings' conditions | the limits file's corners, written out at 1.2 V and 1.3 V (check-corners-1) | exact |
| the tests themselves | four deliberate test bugs (`tests/mutations/`: S11's limit as a miss, the margin read at ff, IDD - 3 sigma, the two-nets check probing one end), each applied to a copy by `tests/py/test_mutations.py`, whose named test must fail | each fails |

## Run time

Whole-process figures of the study command, median of three runs pinned to processors 0 and 1
(`taskset -c 0,1`) with nothing else running, each beginning with an empty `-out`, so that the
tool characterises sg13_lv_nmos at typ and 2.44 GHz three times (M1's 0.50 V for both finger
widths and M2's 0.70 V):

| clean clone | the check | wall on 2 cores | spread of the three |
|---|---|---|---|
| 082cb5a | typ, ff and ss; the walk only where NF or S21 missed | 35.6 s | 35.1-36.1 s |
| 5103400 | eleven corners, LG placed, the walk for every request | 52.9 s | 51.6-53.7 s |

The repair of the corner check (design review R30) asks for under a minute a request on 2 cores,
which holds; the plan's 45 s (*wacsizer: architecture*, section 8) is not met, and signoff/pending
says so under `review:R15`. The walk of
the user's request takes two rounds of three widths; each round is a typ deck that trims IBIAS,
the ff and ss decks, and eleven decks with the LG grid side by side, and the kept design's eleven
decks follow. Two earlier forms of the change were slower, a second run of eleven decks a round at
the placed LG and two widths a round (working-tree runs, not repeated here). A request that the IDD rows lower is sized twice or three times: 5 mA took
129 s on 8 cores beside three other requests (same clone). A request refused for its budget runs
the whole sizing five more times for the least IDD.
