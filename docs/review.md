# Review table

One row per finding of the design review of the plan (*wacsizer: design review of the plan*,
findings R1-R11). Each row names the test or the run that covers the finding, or the part of the
work that will, with its signoff/pending row. The second review's cases are in
doc/design_review.rst.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | inductor loss left out of steps 4-6 | every bench carries R_LG, R_LS, R_LD at Q = 10 (`benches/lna_core/network.spice`); the nf and s11 rows at ss in `signoff run signoff/lna_core.toml`; step 5 with the losses and the cases' Re{ZIN} within 20% come with wac_lna and the cases | benches and rows built; `review:R1` pending for wac_lna and the cases |
| R2 | MIM corners detune a high-Q input | the s11 row at ff (cap bcs) and ss (cap wcs) in `signoff run`; the wac_lna test that a high-Q request is re-sized or refused comes with wac_lna | row built; `review:R2` pending for the wac_lna test |
| R3 | no cascode headroom at ss | the op bench prints vds_m1_v, vds_m3_v and mirror_ratio at each corner (ss among them); the idd and s21 rows at ss; the headroom table of docs/lna_core-first-cut.md | built |
| R4 | the open-EN fault cannot fail t_en | the weak pull-down MNEN in the core; t_en against the EN-high reference run (`benches/lna_core/tran.sp`, `scripts/t_en.py`); `tests/py/test_t_en.py` (settles, never settles, on before EN, 0.99 and 1.01 us, two excursions in both orders, missing and garbled files); the `[[fault]]` en_open in signoff/lna_core.toml | built |
| R5 | fT peak at the sweep's edge at ss | comes with wac_char (the density sweep and the picker test) | `review:R5` pending |
| R6 | NF source at 317 K, not 290 K | `tests/py/test_noise_formula.py`: the noise bench's own formula on a matched 3 dB and 6 dB attenuator at -40, 27 and 85 C, against F = 1 + (L-1)·T/290 within 0.01 dB | built |
| R7 | extracted MOSFETs have no gate resistance | RG of equation (1) in series at RFIN in every bench (`network.spice`), from sizing.json; the noise bench prints rg_ohm beside nf_db; `tests/kit.test` checks equation (1) against a hand calculation at 20 x 1 um | built |
| R8 | wac_signoff hides a failed datasheet run | comes with wac_signoff | `review:R8` pending |
| R9 | ngspice runs two threads; budgets on 2 cores | `set num_threads=1` in `[spice] init` of signoff/lna_core.toml; .ci/run timed under `taskset -c 0,1` (docs/ci.md) | built |
| R10 | cases re-run the characterisation | comes with the cases | `review:R10` pending |
| R11 | step 7 misses Cout's reflected capacitance and Cdb | the sp bench prints f_pk_ghz; the project's row s21_peak in signoff/lna_core.toml holds the S21 peak within 5% of 2.44 GHz at typ | built |
