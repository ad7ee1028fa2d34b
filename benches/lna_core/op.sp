* lna_core op bench: supply current enabled, and the bias point of the cascode
* Question: is IDD (current from VDD plus the IBIAS reference) <= 4 mA? EN high, IBIAS on.
* Figures: idd_ma in mA; vds_m1_v (M1's drain-source voltage, MID - SRC) and vds_m3_v (the mirror
* diode's, MIRD) in V; mirror_ratio, the core current over IBIAS (design review R3).
.include values.spice
.include network.spice
.param vdd=1.2
VP1 PAD 0 dc 0
RLOAD RFOUT 0 50
VEN EN 0 {vdd}
IBIAS 0 IBIAS {ibias}
.csparam ibias_a={ibias}
.control
op
let idd_ma = (-i(VDD) + ibias_a) * 1000
let vds_m1_v = v(xdut.mid) - v(src)
let vds_m3_v = v(xdut.mird)
let mirror_ratio = -i(VDD) / ibias_a
echo "idd_ma = $&idd_ma"
echo "vds_m1_v = $&vds_m1_v"
echo "vds_m3_v = $&vds_m3_v"
echo "mirror_ratio = $&mirror_ratio"
.endc
.end
