* lna_core noise bench: noise figure at 2.44 GHz from a 50 ohm source at T0 = 290 K
* Question: is NF <= 3.5 dB? The source resistor and the load are noiseless (noisy=0): the bench
* counts only the core, RG and the inductors' loss, each at the corner temperature. ngspice 45 gives
* a resistor's temp= a wrong noise temperature (design review R6), so T0 enters the formula instead:
* F = 1 + inoise^2 / (4 k T0 Rs), inoise in V/sqrt(Hz) referred to the source EMF VS.
* Figures: nf_db in dB; rg_ohm, the series gate resistance of equation (1) in the bench, in ohm.
.include values.spice
.include network.spice
.param vdd=1.2
VS SRC_EMF 0 dc 0 ac 1
RSRC SRC_EMF PAD 50 noisy=0
RLOAD RFOUT 0 50 noisy=0
VEN EN 0 {vdd}
IBIAS 0 IBIAS {ibias}
.control
noise v(RFOUT) VS lin 1 2.44e9 2.44e9
setplot noise1
let f_lin = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = 10 * log10(f_lin)
echo "nf_db = $&nf_db"
let rg_ohm = @rg[resistance]
echo "rg_ohm = $&rg_ohm"
.endc
.end
