* lna_core bench network: everything outside the core that every bench shares.
* Conventions (architecture, sections 2 and 6):
* - Inductors are not in the core. Each is L in series with R = 2*pi*f0*L/Q, Q = 10 at f0,
*   with 50 fF from each end to ground. Q = 10 is the specification's and is fixed here, whatever
*   a sizing request asks for; the same models serve every bench at every corner.
* - 100 fF at the RF input pad (pad and ESD, outside the core).
* - RG of equation (1) in series at RFIN, noisy at the corner temperature: the kit's default
*   MOSFET model (rfmode=0) holds only RINT's part of the gate resistance and Magic's extraction
*   only the poly wiring (design review R7, R24).
* - VSS is node 0. VDD comes from {vdd}, the corner's supply.
* - Values (f0, lg, ls, ld, rg, ibias) come from values.spice, written from sizing.json.
* Nodes: PAD is the RF input pad; each bench drives it (port or source).
.param q_ind=10 c_ind=50f c_pad=100f
.param r_lg={2*3.141592653589793*f0*lg/q_ind}
.param r_ls={2*3.141592653589793*f0*ls/q_ind}
.param r_ld={2*3.141592653589793*f0*ld/q_ind}

* input pad, LG and RG
CPAD PAD 0 {c_pad}
CLG_A PAD 0 {c_ind}
LG PAD LG_R {lg}
RLG LG_R LG_B {r_lg}
CLG_B LG_B 0 {c_ind}
RG LG_B RFIN {rg}

* source degeneration LS, SRC to VSS
CLS_A SRC 0 {c_ind}
LS SRC LS_R {ls}
RLS LS_R 0 {r_ls}

* supply and load inductor LD, VDD to DRN
VDD VDD 0 {vdd}
CLD_A VDD 0 {c_ind}
LD VDD LD_R {ld}
RLD LD_R DRN {r_ld}
CLD_B DRN 0 {c_ind}

XDUT RFIN SRC DRN RFOUT IBIAS EN VDD 0 lna_core
