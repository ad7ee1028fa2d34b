# lna_core: the first cut

This is the hand calculation behind the first `designs/lna_core/sizing.json`. It comes before
`wac_char` and `wac_lna` exist: the densities are the plan's first-look figures, and the passive
values were tuned on the schematic in scratch ngspice runs (not committed). wac_lna will
regenerate the sizing from its own characterisation. Every figure below names its source.

## Budget and bias

| quantity | value | equation or source |
|---|---|---|
| IBIAS (bench reference) | 0.30 mA | chosen: IDD = IBIAS·(1 + N) stays under the 4 mA limit with the mirror's mismatch |
| mirror ratio N = W1/W3 | 10 | M3 = 4 x 1 um, M1 = 40 x 1 um |
| core current | 2.96 mA | op bench, typ: mirror_ratio 9.88 x 0.30 mA |
| IDD = I(VDD) + IBIAS | 3.26 mA | op bench, typ |
| IDD under mismatch, 30 samples | 3.08-3.42 mA | op bench, typ mismatch |

The op bench figures here and below come from `signoff sim signoff/lna_core.toml op --schematic`
on a copy of commit 84ddcb7 with the first cut's LG, LS and LD (below) written into values.spice;
the inductors' series resistance lies in the bias path, so the tuning moves the bias slightly.

## Input device M1

| quantity | value | source |
|---|---|---|
| M1 | 40 fingers x 1.0 um x 0.13 um | this note |
| current density | 0.074 mA/um | 2.96 mA / 40 um |
| gm of M1 | 17.8 mS (typ), 15.5 mS (ss) | ngspice op on the schematic, PSP `gm` |

The first-cut brief asked for M1 near 0.15 mA/um (the paper's J_OPT at 90 nm). At 20 um and
0.15 mA/um, with the passives re-tuned for the best worst-case margin, the schematic gave NF 3.65 dB
at ss (limit 3.5 dB) and S21 12.8 dB at ss; at 40 um and 0.074 mA/um the same tuning gave NF 2.84 dB
and S21 15.2 dB at ss (scratch runs). The committed values were then re-tuned to centre the S21
peak (R11). Under a fixed current, a wider device has more gm per mA, and with Cex in the input
(below) its larger Cgs costs little. wac_char will measure J_OPT of sg13_lv_nmos at 2.44 GHz;
wac_lna then decides the width.

## Cascode headroom (design review R3)

Condition at ss (1.14 V, 85 C): VGS2 (with body effect) + VDSsat1 + 50 mV <= VDD, with VCAS = VDD.
M2 is three times M1's width (120 x 1 um) so that it runs at a third of M1's density and a lower VGS.

| corner | VDD (V) | V(MID) = VDS1 (V) | VGS2 = VCAS - V(MID) (V) | VDSsat1 (V, PSP vdss) | VGS2 + VDSsat1 + 50 mV (V) |
|---|---|---|---|---|---|
| typ | 1.20 | 0.513 | 0.687 | 0.283 | 1.020 |
| ff | 1.26 | 0.591 | 0.669 | 0.271 | 0.990 |
| ss | 1.14 | 0.430 | 0.710 | 0.295 | 1.055 |

Source: ngspice op on the schematic at each corner with the op bench's circuit, printing PSP's
`vdss` and the node voltages, in scratch runs (not committed). At ss the condition holds with
85 mV to spare. The op bench itself reads VDS1 2-3 mV lower (0.511, 0.589 and 0.428 V at typ, ff
and ss), and VDS3 = 0.416 V at ss under the replica cascode M4 (12 x 1 um, W2/10).

## Input network (design review R1, R2)

The paper's step 4 (RSOPT = 50 ohm at J_OPT) needs several hundred um and tens of mA at 2.44 GHz.
Under the budget, a MIM Cex from gate to source lowers the input Q instead (*CMOS Low-Noise Amplifier
Design Optimization Techniques*, Nguyen et al., IEEE T-MTT 2004).

| element | value | equation or source |
|---|---|---|
| Cex | MIM 13.2 x 13.2 um | tuned for the worst-case margin of NF, S11 and S21 over typ, ff, ss |
| Cin | MIM 30 x 30 um | DC block, large against Cgs + Cex |
| LG | 12.9 nH | tuned; R_LG = 2·pi·f0·LG/Q = 19.8 ohm at Q = 10 |
| LS | 0.68 nH | tuned; R_LS = 1.04 ohm |
| RG | 1.066 ohm | equation (1), Rgsq 7.0 ohm/sq, Rcont 15 ohm, one contact per finger, l_access 0.18 um, 40 fingers of 1 um (`::wac::kit::rg_eq1 -wf 1.0 -nf 40 -lg 0.13`) |
| RB | rppd 0.5 x 20 um | RF choke from the mirror node to M1's gate, about 10 kohm |

Equation (5) of the paper, with the losses (R1): Re{ZIN} = RS + RG + R_LG + R_LS + wT·LS.
The MIM corners (cap bcs 0.9x, wcs 1.1x) move the input resonance; S11 holds over 2.40-2.48 GHz
at every corner (table below).

## Output (design review R11)

| element | value | source |
|---|---|---|
| LD | 15.7 nH | tuned; resonates DRN's capacitance (Cdb and Cgd of M2, the MIM bottom plate, the 50 fF inductor end, Cout's reflected part) |
| Cout | MIM 9.75 x 9.75 um | L-match of LD's parallel loss resistance (Q = 10, Rp = Q·w0·LD = 2.4 kohm) to 50 ohm |

## Enable and power-down

| element | value | why |
|---|---|---|
| MPSW | pMOS 2 x 1 um | VCAS = VDD when EN is high; it carries no DC current |
| MNCAS, MNG1, MNBIAS | nMOS 1 um | pull VCAS, M1's gate and the mirror node to VSS when EN is low |
| MPINV, MNINV | 1 um / 0.5 um | EN inverter, drawn in the core |
| MNEN | nMOS 0.15 x 5 um, gate at VDD | weak pull-down: an open EN means off (R4) |
| CDCAS, CDBIAS | MIM 25 x 25 um | decoupling of VCAS and of the mirror node |

Start-up, hand calculation: IBIAS (0.3 mA) charges CDBIAS (about 0.9 pF) to 0.8 V in about 2.5 ns;
RB (about 10 kohm) with the gate node (Cex + Cin, about 1.5 pF) gives a time constant of about
15 ns. Both lie far under the 1 us limit; the tran bench is the judge.

## Schematic figures of the first cut

`signoff sim signoff/lna_core.toml BENCH --schematic` for each bench, with the values tuned on the
schematic (LG 12.9 nH, LS 0.68 nH, LD 15.7 nH); not a sign-off, the rows are judged after
extraction:

| row | typ | ff | ss | hot | limit |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 17.71 | 18.43 | 16.13 | | >= 12 |
| NF at 2.44 GHz (dB) | 2.33 | 1.86 | 2.86 | | <= 3.5 |
| S11, worst over 2.40-2.48 GHz (dB) | -19.05 | -13.60 | -14.00 | | <= -10 |
| S12, worst over the band (dB, stretch) | -37.71 | -37.24 | -38.28 | | <= -30 |
| S21 peak frequency (GHz, R11) | 2.41 | 2.47 | 2.36 | | 2.318-2.562 at typ |
| IDD (mA) | 3.265 | 3.266 | 3.264 | | <= 4 |
| EN rising to S21 within 1 dB (us) | 0.046 | 0.039 | 0.052 | | <= 1 |
| power-down current (uA) | | | | 0.116 | <= 5 |
| S21 under mismatch, 30 samples (dB) | 17.54-17.84 | | | | >= 12 |
| IDD under mismatch, 30 samples (mA) | 3.08-3.42 | | | | <= 4 |

## After extraction: the inductors re-tuned, the layout unchanged

Magic's extraction of the layout (`signoff extract signoff/lna_core.toml`) adds 256 fF of wiring
capacitance in all (`signoff run`, pex figure lna_core.wiring_fF); the largest pairs are DRN-MID
33 fF, DRN-VCAS 19 fF and VSS-G1 26 fF. With wire resistance as well (`parasitics = "rc"`, the
sign-off's setting), the gate and source wiring adds to RG and RS. On the extracted core with the
schematic's values, S21 at ss fell to 11.6 dB and its peak moved to the grid's lower end (2.30 GHz)
(scratch run, capacitance only). As the paper's step 5 does after extraction, LG, LS and LD were
tuned again on the extracted netlist (with rc) for the best worst-case margin; they are bench
elements, so the layout does not change. The MIMs keep their sizes.

| element | schematic tuning | extracted tuning (sizing.json) |
|---|---|---|
| LG | 12.9 nH | 11.8 nH (R_LG 18.1 ohm) |
| LS | 0.68 nH | 1.35 nH (R_LS 2.07 ohm) |
| LD | 15.7 nH | 12.9 nH (R_LD 19.8 ohm) |

The extraction with wire resistance moves the mirror: mirror_ratio reads 10.48 at typ (op bench,
sign-off run) against 9.88 on the schematic, so IDD rises from 3.26 mA to 3.45 mA at typ. The
sign-off figures with these values are in doc/lna_core-signoff.md.

## Open after the first cut

| item | figure | state |
|---|---|---|
| IIP3 (stretch row, >= -10 dBm) | -13.4 dBm at ff, -11.0 dBm at best (sign-off run) | missed; gates nothing; listed as misses:iip3 in signoff/pending. M1 runs at 0.074 mA/um, in moderate inversion, and DRN swings about 6 times the output voltage (Rp of LD about 2 kohm against 50 ohm); which of the two sets IM3 is not yet separated |
| mirror ratio after extraction | 10.48 against 10 | IDD 3.47 mA at ff, 3.64 mA in the worst mismatch sample; within the 4 mA row |
