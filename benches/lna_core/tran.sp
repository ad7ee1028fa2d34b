* lna_core tran bench: start-up time from EN rising (design review R4, R22, R23)
* From EN rising, how long until the output envelope stays within +-1 dB of its final value? Limit
* 1 us. A -40 dBm tone at 2.44 GHz from 50 ohm, RFOUT into 50 ohm; the IBIAS reference follows EN.
* Two runs: the reference, EN high from DC for 40 ns, and the step, EN and the reference rising at
* t_edge = 25 ns, then t_window of values.spice (five of the slowest bias time constant, at most
* the limit). scripts/t_en.py prints t_en_us; an unsettled core reads 2 us, twice the limit.
* Caught: a core that EN cannot turn on (the en_open fault). Not seen: a core whose enable switches
* stay on, which starts from zero like a good one; EN low with the reference on is not simulated.
.include values.spice
.include network.spice
.param vdd=1.2
.param t_edge=25n t_rise=1n t_reference=40n
.csparam t_reference={t_reference}
.csparam t_stop={t_edge+t_rise+t_window}
* -40 dBm available from 50 ohm: EMF amplitude sqrt(8 * 50 ohm * 1e-7 W) = 6.325 mV
.param vs_amp=6.325m
* en_from_dc = 1 holds EN and IBIAS high from t = 0 (the reference run)
.param en_from_dc=1
VS SRC_EMF 0 dc 0 sin(0 {vs_amp} {f0})
RSRC SRC_EMF PAD 50
RLOAD RFOUT 0 50
VEN EN 0 pulse({en_from_dc*vdd} {vdd} {t_edge} {t_rise} {t_rise} 1 2)
IBIAS 0 IBIAS pulse({en_from_dc*ibias} {ibias} {t_edge} {t_rise} {t_rise} 1 2)
.control
save v(RFOUT) v(EN)
tran 20p $&t_reference 0 20p
wrdata tran_reference.txt v(RFOUT)
alterparam en_from_dc=0
reset
save v(RFOUT) v(EN)
tran 20p $&t_stop 0 20p
wrdata tran_en_step.txt v(RFOUT) v(EN)
echo "tran_runs = 2"
.endc
.end
