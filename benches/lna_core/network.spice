* lna_core bench network: the parts outside the core that every bench shares
* Each inductor is L in series with R = 2*pi*f0*L/Q, with c_ind from each end to ground; Q = 10
* is the specification's and holds whatever a sizing request asks for. c_pad is the RF input pad
* with its ESD. wac_lna reads c_ind and c_pad from the line below, so they are set only here.
* RG of equation (1) sits in series at RFIN, noisy at the corner temperature: the kit's rfmode=0
* model holds only RINT's part of the gate resistance and the extraction only the poly wiring.
* values.spice, written from sizing.json, gives f0, lg, ls, ld, rg and ibias; each bench drives
* PAD and supplies vdd; VSS is node 0.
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
