* lna_core bench network: the parts outside the core that every bench shares
* Q = 10 is the specification's, whatever a sizing request asks; wac_lna reads c_ind and c_pad
* from the line below, so they are set only here.
.param q_ind=10 c_ind=50f c_pad=100f
.param r_lg={2*3.141592653589793*f0*lg/q_ind}
.param r_ls={2*3.141592653589793*f0*ls/q_ind}
.param r_ld={2*3.141592653589793*f0*ld/q_ind}

* input pad, LG and RG; each bench drives PAD
* RG of equation (1): the rfmode=0 card holds only RINT's part of the gate resistance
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
