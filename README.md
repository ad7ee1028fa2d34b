# wacsizer

wacsizer sizes and signs off narrowband receiver front ends for duty-cycled 2.4 GHz sensor radios on
IHP SG13G2. It carries the constant-current-density flow of *Algorithmic Design of CMOS LNAs and PAs
for 60-GHz Radio* (Yao et al., IEEE JSSC 2007) to this kit, as a Tcl tool sourced in tclsh.

The tool's first command, `wac_char`, measures the characteristic current densities of the kit's
sg13_lv_nmos at each corner; the second, `wac_lna`, sizes the LNA core by the paper's seven steps
(bias, finger width, LM, the devices under the current budget, then LS, LG, LD and Cout). The first
block is `lna_core`, an inductively degenerated cascode LNA core at 2.44 GHz with its power-down.
Its sizing file `designs/lna_core/sizing.json` is the one source of every view: the xschem
schematic, the benches and the KLayout layout. The bias mirror takes a reference current at IBIAS,
which must be switched off with EN: while EN is low, MNBIAS ties IBIAS to VSS and sinks the whole
reference, so the power-down row holds only with the reference off. The rows are met with the
reference at exactly its sized value at every corner; its tolerance is not covered.

## The flow

| stage | command | reads | writes |
|---|---|---|---|
| characterisation | `make char` (or `wac_char`) | the kit's models, the corners of `signoff/lna_core.limits.toml` | `char/*.json` and `doc/char/*.svg` (`wac_char`: its table, plots and summary into `-out`) |
| sizing | `wac_lna` | a characterisation whose conditions match, else its own wac_char run; the pad and inductor-end capacitances of `benches/lna_core/network.spice`; the rows and corners of the limits file | `<out>/sizing.json`, `<out>/xschem/<name>.sch` and `.sym`, `<out>/benches/values.spice`, `<out>/char/` |
| schematic | `make schematic` | `designs/lna_core/sizing.json` | `xschem/lna_core.sch`, `xschem/lna_core.sym`, and `xschem/lna_core.svg`, xschem's own SVG view of it |
| bench values | `make benches` | `designs/lna_core/sizing.json`, `char/sg13_lv_nmos.json`, the limits file | `benches/lna_core/values.spice` |
| netlist | `make netlist` | `xschem/` | `netlist/lna_core.spice` (not committed) |
| layout | `make layout` | `designs/lna_core/sizing.json` | `build/gds/lna_core.gds` (not committed) |
| layout check | `make guard-ring` | the GDS and the sizing | a `guard_ring = pass` or `fail` line on stdout |
| sign-off | `make signoff` | `signoff/lna_core.toml`: the netlist, the GDS, the benches, the limits | `build/signoff/lna_core/report.json` |
| sign-off table | `make table` | the last sign-off report | `doc/lna_core-signoff.md` |

The tool's `sizing.json` has the form of `designs/lna_core/sizing.json`, and wac_lna writes the
schematic and bench values from it as `make schematic` and `make benches` do. The committed file
is still the hand core of doc/lna_core-first-cut.md, whose inductors were tuned after extraction;
it becomes the tool's output with step 5 after extraction (signoff/pending, `wac_lna:*`).

## Set up and run

On a fresh machine of this kind (`.ci/run` installs the pinned packages first):

    make demo      # builds the schematic, benches, netlist and layout, checks the guard ring, runs the sign-off
    make test      # tcltest (tests/all.tcl) and pytest (tests/py), which builds the netlist and layout first

`make schematic`, `make benches` and `make char` rewrite committed files, and each runs only when
asked for (`make views` and `make demo` ask for the first two), never from file times; every other
target reads the committed files as they are. So after an edit of the sizing we run `make
schematic benches` before `make netlist`.

The tool runs in tclsh:

    tclsh
    % source wacsizer.tcl
    % wac_char -dev sg13_lv_nmos -wf 1.0 -l 0.13 -corners {typ ff ss}

It prints J at peak fT, peak fMAX and minimum NF at each corner with the per-um figures beside
the paper's, and writes a table, a plot and a JSON summary into the folder you run it from, or
into `-out DIR`. Its options are in doc/char.md. `tclsh scripts/wac_char.tcl OPTIONS` does the
same from the shell.

    % wac_lna -f0 2.44e9 -vdd 1.2 -idd 3e-3 -z0 50

prints steps 1-7 of the sizing, each with its figure and equation, and NF, S21, IDD and RSOPT of
three designs side by side: the paper's, the one whose Cex brings RSOPT to Z0, and the chosen one.
Steps 5-7 print the paper's lumped equations beside the values solved on the whole bench network.
Before anything is written, the corner check simulates each design on the schematic core, bias
mirror and enable switches included, at typ, ff and ss and at eight crossings of them (ss at
1.14 V and 125 C, the passives' corners against the devices' and the like), against the S11,
NF, S21 and IDD rows and IDD + 3 sigma of the mirror. LG is placed for the largest smallest S11
margin over all eleven. M1 is then made wider at the same current in sqrt(2) steps while the
smallest margin grows, up to eight times, and every width tried is printed side by side with
the row and corner that set its margin. A budget that breaks an IDD row is lowered until both
hold, and a request that no core within its budget can meet is refused with the least IDD that
would (doc/lna_study.md). `tclsh scripts/wac_lna.tcl OPTIONS` does the same from the shell.

| option | default | meaning |
|---|---|---|
| `-f0` | 2.44e9 | centre frequency, 0.5-10 GHz |
| `-vdd` | 1.2 | supply, 0.9-1.5 V; the corners scale it as the limits file does |
| `-idd` | 3e-3 | current budget of core and bias branch, above 0 and at most 50 mA |
| `-z0` | 50 | source and load resistance, 10-200 ohm |
| `-q` | 10 | inductor Q of wac_lna's own decks, 2-100; the sign-off benches keep Q = 10 |
| `-corner` | typ | the sizing corner: J_OPT, Wf and LM are read and steps 5-7 solved there |
| `-name` | lna_core | the cell; the sizing goes to `<out>/sizing.json` |
| `-dev`, `-kit` | sg13_lv_nmos, ihp-sg13g2 | the device and kit; any other name is an error |
| `-out` | `<name>` in the folder it runs from | where the sizing, its views and the characterisations it ran go |

Neither command writes into the checkout, and two runs started at once from one folder do not
disturb each other: each keeps its ngspice decks in a run folder of its own, removed when the
run succeeds and kept, with its logs, when it fails. A bad option or a failed run stops with one
line naming it.

`signoff`'s last line is the verdict. Only `SIGNOFF PASS` is signed off.

The command `wac_signoff` and wac_lna's step 5 after extraction are not built yet;
signoff/pending lists them.

## Studies run outside CI

| command | what it measures | where the figures are |
|---|---|---|
| `tclsh scripts/lna_range.tcl ?-jobs 3? ?-out build/range? ?-f0 LIST? ?-vdd LIST? ?-idd LIST?` | wac_lna over the specification's ranges (by default f0 1-6 GHz in 0.25 GHz steps, VDD 1.10, 1.20 and 1.30 V, IDD 2, 3.5 and 5 mA), each request sized, refused at a named step or crashed; writes `range.tsv` | doc/lna_study.md |
| `tclsh scripts/char_naive.tcl ?-jobs 8?` | wac_char's decks cut to one ngspice process a bias point, the baseline of its run time | doc/char.md, Run time |
| `bash scripts/rfmode_compare.sh` | the sign-off's sp and noise benches with the kit's RF card against the signed variant; writes `build/rfmode` | doc/char.md, Gate resistance |
| `bash scripts/layout_race.sh N ROUNDS ?REPOSITORY?` | `make layout` in N clones at once, ROUNDS times, counting the failed builds | doc/ci.md, Layout builds at once |
| `bash scripts/check_bench_terms.sh WAC_LNA_OUT OUT` | the corner check's S11, NF and S21 against the sign-off's sp and noise benches on the same schematic, each part that the check's decks add put in alone and in turn; writes `OUT/terms.md` | doc/lna_study.md, The check's S11 against the sign-off bench |
| `bash scripts/tool_core_compare.sh ?OUT? ?-- wac_lna options?` | wac_lna's core for a request (by default the user's) against the committed core, both on the schematic with the sign-off's benches (`signoff sim --schematic`); writes `OUT/compare.md` | doc/lna_study.md, The tool's core against the hand core |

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
| `lib/wacsizer/` | the Tcl package: kit facts (`kit.tcl`), ngspice runs (`spice.tcl`), characterisation and noise fit (`char.tcl` with its writers in `char_files.tcl`, `noise.tcl`), LNA sizing (`lna.tcl` with its decks, network algebra, steps 5-7, corner check and report in `lna_decks.tcl`, `lna_network.tcl`, `lna_match.tcl`, `lna_check.tcl`, `lna_report.tcl`), the sizing reader (`sizing.tcl`), the schematic and bench writers (`schematic.tcl`, `benches.tcl`) |
| `char/` | the committed characterisations of sg13_lv_nmos, 1 um and 2 um fingers (`make char`) |
| `designs/lna_core/sizing.json` | device sizes, nets and bench values |
| `xschem/` | generated schematic, symbol and SVG view (committed) |
| `benches/lna_core/` | ngspice decks: sp, noise, op, pd, tran, iip3; `network.spice` holds the bench inductors and the pad and inductor-end capacitances (read by wac_lna too), `values.spice` the values from sizing.json with the bias time constants and the tran bench's step window, capped at the t_en limit of the limits file |
| `layout/` | `lna_core.py` (KLayout layout) and `guard_ring.py` (the layout check) |
| `signoff/` | `lna_core.toml`, the locked `lna_core.limits.toml`, and `pending` |
| `scripts/` | post scripts, view builders, `wac_char.tcl` and `wac_lna.tcl` (the commands from the shell), `char_naive.tcl` (the one-process-a-point timing baseline) and `lna_range.tcl` (wac_lna over the specification's ranges, a study run outside CI) |
| `tests/` | tcltest, pytest, test cases and the deliberate fault patches |
| `doc/` | the characterisation (`char.md`, plots in `char/`), the sizing study (`lna_study.md`), the first-cut hand calculation, the design-review table (`design_review.rst`), the sign-off table and CI run times |
