# sg13_lv_nmos: the characteristic current densities

`wac_char` measures the densities that the constant-current-density flow rests on: J at peak fT,
J at peak fMAX and J at minimum NF (J_OPT), with the device's gm, capacitances and noise parameters
per um of width. Every figure here comes from `make char`, whose summary is the committed
`char/sg13_lv_nmos.json`, last written at commit 3ae13b2 (CI regenerates it on every run and fails
on any difference), except in the section on gate resistance, which names its own run.

`make char` also writes the same set at 2 um fingers
(`char/sg13_lv_nmos_l0.13_wf2_nf10_vds0.45_typ-ff-ss_f1-2-2.44-3-4-5-6.json`); this page covers
the 1 um set. wac_lna uses a committed set only while its conditions match the request's, M1's
VDS included. For the user's request its first headroom run, on the committed 1 um set, puts M1
at 0.495 V, so steps 1 and 2 run on characterisations of their own at 0.50 V for both finger
widths (*lna_core under a 3 mA budget*, Steps 1-3).

## Using it

    tclsh
    % source wacsizer.tcl
    % wac_char -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners {typ ff ss}

| option | default | meaning |
|---|---|---|
| `-dev` | sg13_lv_nmos | the kit device; any other name is an error |
| `-wf`, `-l` | 1.0, 0.13 um | finger width (0.15-10 um) and gate length (0.13-10 um) |
| `-nf` | 10 | fingers of the test device |
| `-vds` | 0.45 V | drain-source voltage: M1's VDS in the headroom budget at 1.2 V |
| `-corners` | typ ff ss | corners of the locked limits file; their temperatures are its own |
| `-f` | 2.44e9 | one or more frequencies, 0.5-10 GHz, for the noise parameters |
| `-out` | the folder it runs from | folder of the summary, tables and plots |

It prints, for each corner, the three densities with their distance to the ends of the sweep (in
decades), gm, Cgs, Cgd and Csb per um at each, and Rn·W, RSOPT·W and XSOPT·W·f at J_OPT, with the
paper's figure beside each. It writes a table (`<out>/<stem>_<corner>.csv`), a plot of fT,
fMAX and NFmin against J (`.svg` beside it) and the summary `<out>/<stem>.json` with the per-J
table that wac_lna interpolates (design review R14). Its ngspice runs go into a folder of their
own under `-out`, removed after a run that succeeds (design review R19). The stem is the device
name for the reference conditions of `make char` (10 x 1 um, 0.13 um, 0.45 V, typ ff ss, 1, 2,
2.44, 3, 4, 5 and 6 GHz) and carries every condition otherwise, so a run at another length or VDS
never overwrites the file that sizes the core: the README command above, with its single
frequency, writes `sg13_lv_nmos_l0.13_wf1_nf10_vds0.45_typ-ff-ss_f2.44.json` into the folder it
runs from. `make char` runs the reference sets into build/char and copies them into char/, the
only step that writes there. Bad input stops with one line naming the option and writes nothing.

## Method

One ngspice process runs each corner, all corners side by side, each in its own folder with the
kit's `.spiceinit` and `set num_threads=1` (design review R9). The deck loads `cornerMOSlv.lib`
once and holds five copies of a 10 x 1 um device at the same bias:

| copy | model | use |
|---|---|---|
| Xbias | rfmode=0 | a current source and a copy of the drain current meet on a high-impedance node that drives the gate, so VGS settles where the drain takes the set current |
| Xtop | rfmode=0 | the drain current at VGS_MAX: a target above it ends the sweep before Xbias is asked for it |
| Xy | rfmode=0 | Y parameters at 1 GHz, one terminal driven at a time: gm, gmb (the drain current with the bulk driven), gds, Cgg, Cgd, Cgb, Cgs = Cgg - Cgd - Cgb, Csb, Cdb; fT = f·\|h21\| |
| Xr | rfmode=1 | the kit's RF variant with gate and substrate resistance: fMAX = f·sqrt(U), Mason's U from the Y parameters |
| Xn | rfmode=0 | NF behind a noiseless source resistance and reactance (`noisy=0`, an inductor), F = 1 + inoise²/(4·k·290 K·Rs) (design review R6) |

The sweep runs over drain current density, 33 points on a log grid from 0.005 to 0.8 mA/um, with
the gate driven where the current needs it (design review R5). The gate stops at the model card's
VGS_MAX of 1.6 V, and at VDS 0.45 V it gets there before 0.8 mA/um, so the sweep ends at
0.497 mA/um at typ, 0.683 at ff and 0.424 at ss. Xbias's gate drive is clamped 0.4 V above
VGS_MAX, not at it: at 10 x 2 um a clamp at VGS_MAX stopped the operating point from converging
near the top of the sweep, at densities the device reaches below 1.6 V. The change came with the
2 um set, at a2ebb8d, and moved the committed summary by at most 0.18%, in two or three rows near
the top of each corner's sweep and in typ's pick of peak fT, and in none of this page's figures at
their printed precision (the summaries committed at f9c6ced and a2ebb8d, compared value by value).
J is measured, not assumed; a point whose
current strays more than 1% from its target fails the run. fT and fMAX are read at 1 GHz and read
again at 2 GHz, where they must agree within 5% (a 20 dB/decade roll-off); over this sweep they
agree within 0.3% (fT) and 1.3% (fMAX).

Noise: at each density and frequency, four source impedances give the noise form in closed form,
hence an estimate of ZSOPT; two more complete a six-point least-squares fit (Lane's method) of
NFmin, Rn, RSOPT and XSOPT; then Rs is swept over 0.25-4 times the estimated RSOPT with the source
reactance at the estimated XSOPT, which cancels the device's input reactance. The minimum of that
sweep and the fit must agree on RSOPT within 10% at every point, or the run fails. XSOPT is
inductive (positive) throughout.

Each pick is the extreme of its column, refined by a parabola in log J through its neighbours. An
extreme on the first or last point of the sweep is an error, not a figure.

## Results

Reference conditions: 10 fingers of 1.0 um at 0.13 um, VDS 0.45 V, VSB 0. The paper's figures
(*Algorithmic Design of CMOS LNAs and PAs for 60-GHz Radio*, section II-A) are for 90 nm CMOS and
stand here for comparison only; none is a pass mark.

| figure | typ (tt, 27 C) | ff (ff, -40 C) | ss (ss, 85 C) | paper, 90 nm |
|---|---|---|---|---|
| J at peak fT, mA/um | 0.264 | 0.309 | 0.216 | 0.3-0.35 |
| peak fT, GHz | 69.3 | 80.2 | 56.6 | |
| J at peak fMAX (rfmode=1), mA/um | 0.121 | 0.146 | 0.095 | 0.2 |
| peak fMAX, GHz | 67.7 | 69.6 | 63.8 | |
| J_OPT at 2.44 GHz, mA/um | 0.122 | 0.159 | 0.086 | 0.15 |
| NFmin at J_OPT, 2.44 GHz (the default card's gate resistance only), dB | 0.09 | 0.07 | 0.13 | |
| distance of J_OPT to the sweep's ends, decades | 1.39 / 0.61 | 1.50 / 0.63 | 1.23 / 0.70 | |
| distance of peak fT to the ends, decades | 1.72 / 0.27 | 1.79 / 0.34 | 1.64 / 0.29 | |

Per-um figures at J_OPT (2.44 GHz):

| figure | typ | ff | ss | paper, 90 nm |
|---|---|---|---|---|
| gm, mS/um | 0.551 | 0.691 | 0.413 | about 1 (extrinsic, at peak) |
| Cgs, fF/um | 0.939 | 0.990 | 0.892 | about 1 |
| Cgd, fF/um | 0.493 | 0.533 | 0.460 | about 0.5 |
| Csb, fF/um | 0.312 | 0.282 | 0.344 | about 1.5 (source/drain to bulk) |
| Rn·W, ohm·um | 1879 | 1163 | 2964 | 1880 (cascode, 0.15 mA/um) |
| RSOPT·W, ohm·um | 13084 | 13487 | 12557 | 1200 at 60 GHz |
| XSOPT·W·f, ohm·um·GHz | 112157 | 105462 | 118821 | 50000 |

Over 1-6 GHz, J_OPT moves by less than 3% at each corner (0.121-0.122 mA/um at typ), RSOPT·W·f
stays at 31700-32100 ohm·um·GHz at typ and XSOPT·W·f at 112100-112300 ohm·um·GHz, close to
1/(2·pi·Cgg) for Cgg = 1.45 fF/um. NFmin at typ rises from 0.04 dB at 1 GHz to 0.23 dB at 6 GHz.
These NFmin figures hold only the gate resistance of the default card, RINT's 10.0 ohm for the
10 x 1 um test device (see Gate resistance below); the sign-off benches add equation (1)'s RG in
series at RFIN (design review R7), and wac_lna does the same in its sizing.

What differs from the paper, and why it matters for sizing:
- The densities sit lower than the paper's 0.3, 0.2 and 0.15 mA/um, most of all at ss, where
  J_OPT is 0.086 mA/um. A core biased at the paper's 0.15 mA/um would sit near J_OPT at ff and 1.7
  times above it at ss. The committed lna_core runs at 0.074 mA/um, below J_OPT at every corner.
- Csb is a fifth of the paper's figure. Here it is mostly the source junction of the kit's model,
  whose diffusion areas for 10 fingers share the inner diffusions (2.2 um² of source for 10 um).
- Scaled to 60 GHz as 1/f, RSOPT·W is 532 ohm·um at typ, under half the paper's 1200.
- The first-look figures that the first cut used (tt, VDS 0.6 V: fT 67 GHz at 0.14 mA/um and 78 GHz at
  0.35 mA/um; Cgg 1.4-1.5 fF/um) were a scratch deck's at a higher VDS; at 0.45 V the peak fT is
  69.3 GHz at 0.264 mA/um, and Cgg is 1.43 fF/um at 0.10 mA/um and 1.54 fF/um at 0.26 mA/um.

The plots (generated by `make char`): [typ](char/sg13_lv_nmos_typ.svg),
[ff](char/sg13_lv_nmos_ff.svg), [ss](char/sg13_lv_nmos_ss.svg).

## Cross-checks

Each kind of figure that wac_char reports is compared once with a second simulation or a hand
calculation, in `tests/char.test` and `tests/noise.test` (part of `make test`):

| figure | second opinion | agreement asked |
|---|---|---|
| gm, gmb, gds, Cgg, Cgs, Cgd, Cgb, Csb, Cdb at one density | the model's operating point at the same VGS (PSP's intrinsic, overlap and junction parts) | 1% |
| gm and Cgs read from the committed table at 0.074 mA/um (design review R14) | the operating point of a 40 x 1 um device at 2.96 mA | 2% |
| fT | gm/(2·pi·Cgg) from that operating point | 1% |
| fMAX | U from the Y parameters of an `.sp` analysis of the rfmode=1 device, bias through ideal tees | 1% |
| NFmin, Rn, RSOPT, XSOPT at J_OPT | ngspice's `.sp` noise output (NFmin, Rn, SOpt) | 3% for NFmin-1 and Rn after the scaling below, 5% for ZSOPT |
| RSOPT | the minimum of the NF-versus-Rs sweep, at every density | 10% |
| the noise factor at 290 K | a matched 3 dB attenuator at -40, 27 and 85 C against F = 1 + (L-1)·T/290 | 0.2% |
| the picker | synthetic curves: extremes inside in both orders, on either end (fails), a parabola's vertex worked out in the test's comment | exact |
| Lane's fit | synthetic NF data from known parameters; fewer than four points and degenerate points fail | 1e-9 |

The tool's own limits each have a case just inside and just outside them, made by editing a
saved ngspice output of the typ deck at the grid's first six densities
(`tests/cases/char_run_typ.out`, written by `tests/cases/char_run_typ.tcl`): at least five points
of the sweep, each point within 1% of its target density, fT and fMAX falling 20 dB a decade
from 1 to 2 GHz within 5%, Mason's U with a denominator above 0, and the fit's RSOPT within 10%
of the sweep's (`tests/char.test`, char-limit-1 to char-limit-12).

Two findings of these comparisons. First, ngspice's `.sp` noise output is normalised to the
circuit temperature, not to 290 K: at typ its Rn and NFmin-1 read 0.9663 of ours, against
290/300.15 = 0.9662, so the test scales by that ratio. Second, the 50 ohm ports of `.sp`
carry their resistance in the DC path too and pull the drain voltage down, so the second
simulation biases the device through ideal tees.

## Gate resistance: the default card against the RF card

The sign-off simulates every sg13_lv_nmos with the kit's default card (rfmode=0) and puts equation
(1)'s RG in series at RFIN (design review R7). The kit also has an RF card (rfmode=1) with a gate
resistance of its own. Here we compare the two on lna_core (design review R24). Every figure in
this section comes from one run, `bash scripts/rfmode_compare.sh` at commit fd72be1.

How the cards differ. rfmode picks the model in the kit's sg13g2_moslv_mod.lib:
sg13g2_lv_nmos_psp, or sg13g2_lv_nmos_psp_rf, PSP with a non-quasi-static channel. The RF card
adds RSHG = 3 ohm/sq and RGO = 40 ohm, turns the non-quasi-static channel on (swnqs = 5), widens
the charge model (dwq) and adds bulk and junction resistances. Both cards carry RINT, which PSP
describes as the contact resistance between silicide and poly. For an instance of NF fingers
of width Wf and length L, PSP 103.6 gives

    RG = RGO + [RSHG·(Wf/(3·NGCON) + XGW)/(NGCON·L) + RINT/(Wf·L)] / NF

with NGCON = 2 and XGW = 0.1 um. So RGO counts once for each instance, however many fingers it
has. The default card has a gate resistance too: RINT gives 100.2 ohm for each 1 x 0.13 um finger,
thermally noisy like every PSP gate resistance. Equation (1) (poly fingers, contacts, access) has
no RINT term, so its RG adds to RINT's.

The run builds the views, then runs the sign-off's own sp and noise benches at typ and ss on two
netlists of the same core. In the extracted netlist, Magic draws each of M1's 40 fingers as its
own instance. In the schematic netlist, xschem draws M1 as one instance of 40 fingers, the
one-instance case, as in the tool's decks. Each netlist runs as signed off (rfmode=0, RG = 1.066 ohm
from the benches' values) and with rfmode=1 on every sg13_lv_nmos and RG = 0. The benches are two
command benches of a study configuration that includes the sign-off's configuration unchanged
(`signoff sim`, no mismatch samples). The script checks that the signed variant matches
`signoff sim` of the sign-off's own sp and noise benches within 0.002 dB. The schematic netlist
has no layout capacitance (its S21 peak lies at 2.60 GHz at typ), so its figures only compare the
cards. The sign-off judges the extracted netlist.

| M1 in the netlist | card | corner | S21, dB | NF, dB | S11, worst of band, dB | S11 at 2.44 GHz, dB |
|---|---|---|---|---|---|---|
| extracted: 40 instances of 1 finger | rfmode=0, equation (1)'s RG at RFIN | typ | 14.66 | 2.47 | -17.85 | -22.19 |
| extracted: 40 instances of 1 finger | rfmode=0, equation (1)'s RG at RFIN | ss | 13.17 | 3.10 | -13.15 | -15.53 |
| extracted: 40 instances of 1 finger | rfmode=1, RG = 0 | typ | 14.65 | 2.47 | -16.39 | -20.66 |
| extracted: 40 instances of 1 finger | rfmode=1, RG = 0 | ss | 13.34 | 3.13 | -12.01 | -14.30 |
| schematic: 1 instance of 40 fingers | rfmode=0, equation (1)'s RG at RFIN | typ | 12.61 | 2.29 | -10.71 | -12.70 |
| schematic: 1 instance of 40 fingers | rfmode=0, equation (1)'s RG at RFIN | ss | 13.07 | 2.78 | -16.09 | -20.95 |
| schematic: 1 instance of 40 fingers | rfmode=1, RG = 0 | typ | 12.25 | 3.23 | -13.12 | -17.86 |
| schematic: 1 instance of 40 fingers | rfmode=1, RG = 0 | ss | 11.82 | 3.79 | -19.40 | -26.99 |

The same run reads the gate resistance of M1 in each case:
- the model's RG: PSP's operating-point value, M1's instances taken in parallel. The script
  checks that it matches the formula above within 0.5%.
- Re{Z11}, with Z11 = 1/y11 at 2.44 GHz: M1's instances alone, with drains and sources at AC
  ground, at the bias M1 has in the bench. At typ that is 3.15 mA at VDS 0.47 V (extracted) and
  2.91 mA at 0.51 V (schematic); at ss, 3.11 mA at 0.39 V and 2.91 mA at 0.43 V.
- the gate capacitance, Cgg = -1/(2·pi·f·Im{Z11}).

| M1 in the netlist | card | RG at RFIN, ohm | the model's RG of M1, ohm | Re{Z11} of M1, ohm (typ / ss) | Cgg of M1, fF (typ / ss) |
|---|---|---|---|---|---|
| extracted: 40 instances of 1 finger | rfmode=0, equation (1)'s RG at RFIN | 1.07 | 2.50 | 2.51 | 52.7 / 52.1 |
| extracted: 40 instances of 1 finger | rfmode=1, RG = 0 | 0 | 3.58 | 5.20 / 5.32 | 67.3 / 66.4 |
| schematic: 1 instance of 40 fingers | rfmode=0, equation (1)'s RG at RFIN | 1.07 | 2.50 | 2.51 | 54.1 / 53.1 |
| schematic: 1 instance of 40 fingers | rfmode=1, RG = 0 | 0 | 42.58 | 44.18 / 43.99 | 72.0 / 70.4 |

With rfmode=0, Re{Z11} is the model's RG: the quasi-static channel adds nothing. With rfmode=1,
the non-quasi-static channel adds 1.4-1.7 ohm.

What this means for the design:
- On the extracted netlist, which the sign-off judges, the RF card gives M1 3.58 ohm (143.3 ohm
  for each one-finger instance, RGO's 40 ohm included, 40 in parallel). That is almost exactly the
  signed variant's 1.07 + 2.50 ohm. Here the shifts come from the card's other parts. The charge
  model raises M1's Cgg by 28% at typ and 27% at ss, which detunes the input match: S11 is up to
  1.5 dB worse, and at ss its worst point goes from -13.15 to -12.01 dB. NF moves by 0.03 dB at
  most and S21 by 0.18 dB. The S21, NF and S11 rows still hold at typ and ss.
- On the schematic netlist, the card counts RGO once for all 40 fingers: 42.58 ohm, twelve times
  the signed variant's gate resistance. NF rises by 0.94 dB at typ and 1.01 dB at ss, where it
  reaches 3.79 dB, past the 3.5 dB row, and S21 falls to 11.82 dB, under its 12 dB.
- So with the RF card the same gate reads 3.58 or 42.58 ohm, depending only on how the netlist
  groups its fingers. Equation (1) is written for the drawn gate (Wf, Nf, contacts and access)
  and gives 1.07 ohm in either netlist, on top of RINT's 2.50 ohm, which both cards hold. We keep
  rfmode=0 with equation (1)'s RG for two reasons: the gate resistance then belongs to the layout,
  not to the netlist's grouping, and rfmode=0 is the card of wac_char's gm, capacitances and
  noise, from which wac_lna sizes the core, so the sign-off checks the device the core was sized
  on. The RF card's Cgg, 27-33% above the default card's at M1's bias, is the difference to keep
  in mind: a core sized on one card and simulated with the other is detuned by the shifts above.

## Run time

Whole-process figures, median of five runs after one warm-up, of
`tclsh scripts/wac_char.tcl -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners 'typ ff ss'` (the README
command, one frequency) and of the reference run (`-f` over seven frequencies), on this machine's
8 cores and pinned to processors 0 and 1, on a clean clone of commit f9c6ced. The naive way is
`scripts/char_naive.tcl`: the same decks cut to one bias point each, one ngspice process per point
(99 processes), as many at a time as there are cores.

| run | cores | wac_char wall | wac_char CPU | naive wall | naive CPU | wall ratio | CPU ratio |
|---|---|---|---|---|---|---|---|
| README command (2.44 GHz) | 8 | 3.1 s | 7.3 s | 5.2 s | 29.9 s | 0.57 | 0.23 |
| README command (2.44 GHz) | 2 | 4.2 s | 7.3 s | 17.1 s | 31.4 s | 0.24 | 0.23 |
| reference (seven frequencies) | 8 | 12.8 s | 30.7 s | 9.1 s | 52.6 s | 1.40 | 0.58 |
| reference (seven frequencies) | 2 | 18.5 s | 33.3 s | 31.9 s | 56.8 s | 0.58 | 0.58 |

Both runs are well inside the budget of 60 s on 8 cores and 120 s on 2. One process a corner
saves 96 of the naive way's 99 model loads, which is most of the gain at one frequency. With seven
frequencies the per-point work dominates, and on 8 cores the naive way is faster in wall time:
its 99 processes fill all 8 cores, while wac_char has three processes (one a corner, so that each
corner loads the models once) and then about 3 s of Tcl on one core for the fits and tables of about 640
density-frequency pairs, which the naive script does not do at all.
