* lna_core pd bench: power-down current
* Question: with EN low and the IBIAS reference off, is the current from VDD plus IBIAS <= 5 uA?
* EN is driven to VSS; the reference follows EN (the interface, as in the tran bench) and gives 0.
* The current is that of the core with both off; EN low with the reference on is outside the
* interface and not simulated. Figure: ipd_ua in uA.
.include values.spice
.include network.spice
.param vdd=1.2
VP1 PAD 0 dc 0
RLOAD RFOUT 0 50
VEN EN 0 0
IBIAS 0 IBIAS 0
.control
op
* the IBIAS source is 0 A here, so the sum is the current from VDD alone
let ipd_ua = -i(VDD) * 1e6
echo "ipd_ua = $&ipd_ua"
.endc
.end
