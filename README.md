# wacsizer

wacsizer sizes and signs off narrowband receiver front ends for duty-cycled 2.4 GHz sensor radios on
IHP SG13G2. It carries the constant-current-density flow of *Algorithmic Design of CMOS LNAs and PAs
for 60-GHz Radio* (Yao et al., IEEE JSSC 2007) to this kit, as a Tcl tool sourced in tclsh.

The tool's first command, `wac_char`, measures the characteristic current densities of the kit's
sg13_lv_nmos at each corner; the second, `wac_lna`, sizes the LNA core by the paper's seven steps
(bias, finger width, LM, the devices under the current budget, then LS, LG, LD and Cout). The first
block is `lna_core`, an inductively degenerated cascode LNA core at 2.44 GHz with its power-down.
Its sizing file `designs/lna_core/sizing.json` is the one source of every view: the xschem
schematic, the benches and the KLayout layout.

## Set up and run

On a fresh machine of this kind (`.ci/run` installs the pinned packages first):

    make demo      # builds the schematic, benches, netlist and layout, checks the guard ring, runs the sign-off
    make test      # tcltest (tests/all.tcl) and pytest (tests/py), which builds the netlist and layout first

Other targets: `make schematic benches netlist layout` build one view each. `make schematic` and
`make benches` rewrite the committed schematic and bench values from the sizing file, and `make char`
rewrites the committed characterisations of sg13_lv_nmos in char/ (1 um and 2 um fingers) and the
plots in doc/char/, the only step that writes there. These three run when asked for (`make views`
and `make demo` ask for the first two), never from file times; every other target reads the
committed files as they are, so after an edit of the sizing we run `make schematic benches` before
`make netlist`. `make guard-ring` runs the layout check of the guard ring; `make signoff` runs
`signoff run signoff/lna_core.toml`; `make table` copies its specification table into
doc/lna_core-signoff.md.

The tool runs in tclsh:

    tclsh
    % source wacsizer.tcl
    % wac_char -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners {typ ff ss}

It prints J at peak fT, peak fMAX and minimum NF at each corner with the per-um figures beside
the paper's, and writes a table, a plot and a JSON summary into the folder you run it from, or
into `-out DIR` (doc/char.md). `tclsh scripts/wac_char.tcl OPTIONS` does the same from the shell.

    % wac_lna -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50

prints steps 1-7 of the sizing, each with its figure and equation, and NF, S21, IDD and RSOPT of
three designs side by side: the paper's, the one whose Cex brings RSOPT to Z0, and the chosen one.
Steps 5-7 print the paper's lumped equations beside the values solved on the whole bench network
(doc/lna_study.md). It writes every step's fields to `<name>/sizing.json` under the folder you
run it from (or to `-out DIR`), with the characterisations it had to run in `char/` beside it; the
committed `designs/lna_core/sizing.json` stays the hand core until the tool regenerates it.
Neither command writes into the checkout, and two runs started at once from one folder do not
disturb each other: each keeps its ngspice decks in a run folder of its own, removed when the
run succeeds and kept, with its logs, when it fails. `tclsh scripts/wac_lna.tcl OPTIONS` does the
same from the shell.

`signoff`'s last line is the verdict. Only `SIGNOFF PASS` is signed off.

The command `wac_signoff` and `wac_lna`'s corner check, mirror ratio and writers of the views are
not built yet; signoff/pending lists them.

## Tools the project needs

| tool | use |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction, the specification over corners and mismatch, the faults. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in signoff/pending. |
| ngspice 45 | every bench; run with PDK=ihp-sg13g2 and `set num_threads=1` |
| xschem 3.4.7 | the schematic and its netlist |
| KLayout 0.30 | the layout, with the kit's SG13_dev PCells |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| tclsh 8.6, tcllib 2.0 | the tool and its tests |
| Python 3.11 with numpy, klayout, pytest | post scripts, the guard-ring check, tests/py |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, symbols, PCells, rule decks |

## Layout of the tree

| path | what |
|---|---|
| `wacsizer.tcl` | source this in tclsh for the commands |
| `lib/wacsizer/` | the Tcl package: kit facts, ngspice runs, characterisation and noise fit, LNA sizing (`lna.tcl`), sizing reader, schematic and bench writers |
| `char/` | the committed characterisations of sg13_lv_nmos, 1 um and 2 um fingers (`make char`) |
| `designs/lna_core/sizing.json` | device sizes, nets and bench values |
| `xschem/` | generated schematic and symbol (committed) |
| `benches/lna_core/` | ngspice decks: sp, noise, op, pd, tran, iip3; `network.spice` holds the bench inductors, `values.spice` the values from sizing.json with the bias time constants and the tran bench's step window, capped at the t_en limit of the limits file |
| `layout/` | `lna_core.py` (KLayout layout) and `guard_ring.py` (the layout check) |
| `signoff/` | `lna_core.toml`, the locked `lna_core.limits.toml`, and `pending` |
| `scripts/` | post scripts, view builders, `wac_char.tcl` and `wac_lna.tcl` (the commands from the shell), `char_naive.tcl` (the one-process-a-point timing baseline) and `lna_range.tcl` (wac_lna over the specification's ranges, a study run outside CI) |
| `tests/` | tcltest, pytest, test cases and the deliberate fault patches |
| `doc/` | the characterisation (`char.md`, plots in `char/`), the sizing study (`lna_study.md`), the first-cut hand calculation, the design-review table (`design_review.rst`), the sign-off table and CI run times |
