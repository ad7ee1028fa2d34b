Second review of the plan: cases
================================

Cases found by reading the plan and the specification. Each held for the plan as written. The
parts they touch are not built yet; each rule below stands in the description of its row in
signoff/pending until that part is built and a test covers it.

1. wac_signoff can sign off an old layout
-----------------------------------------

wac_lna rewrites sizing.json, the schematic and the benches, but only make rebuilds the netlist
and the GDS, and wac_signoff as planned calls no make target. After a new sizing, the sign-off
would read the old netlist and the old GDS, which agree with each other, so LVS passes, while the
datasheet describes the new schematic.

Rule: wac_signoff first rebuilds the schematic, netlist and layout of the block from sizing.json
(make targets with sizing.json as a prerequisite) and stops with an error naming the step when
a build fails. State: not built yet (row ``wac_signoff:*``).

2. The -q option can change the inductor Q of the sign-off benches
------------------------------------------------------------------

The specification models every inductor with Q = 10. If wac_lna wrote its ``-q`` into the benches
that signoff runs, a request with Q = 20 would halve each inductor's loss in the sign-off: with
LG = 10 nH at 2.44 GHz, 7.7 ohm instead of 15.3 ohm of series loss, about 0.4 dB of NF at ss.

Rule: Q = 10 is fixed in the bench network (``benches/lna_core/network.spice``, parameter
``q_ind``); the values written from sizing.json (``values.spice``) carry no Q. ``-q`` may only change
wac_lna's own prediction and exploration benches outside signoff/lna_core.toml. State: the sign-off
benches are fixed now; the ``-q`` option comes with wac_lna (row ``wac_lna:*``).

3. wac_lna can reuse a characterisation made for other conditions
-----------------------------------------------------------------

The summary char/<dev>.json is named by device only. A run at another gate length or VDS would
overwrite it, and wac_lna, checking only the kit and the frequency, would size the 0.13 um core
with the other device's J_OPT and capacitances.

Rule: each characterisation stores device, L, Wf, fingers, VDS, corners, temperatures and
frequencies; files are kept per condition set; wac_lna reuses one only when every condition it
needs matches, and otherwise runs wac_char. State: not built yet (rows ``wac_char:*`` and
``wac_lna:*``).
