* lna_core tran bench: start-up time from EN rising
* How long from EN rising until the output envelope stays within +-1 dB of its final value?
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
* the IBIAS reference follows EN, as the interface has it
VEN EN 0 pulse({en_from_dc*vdd} {vdd} {t_edge} {t_rise} {t_rise} 1 2)
IBIAS 0 IBIAS pulse({en_from_dc*ibias} {ibias} {t_edge} {t_rise} {t_rise} 1 2)
.control
* reference run
save v(RFOUT) v(EN)
tran 20p $&t_reference 0 20p
wrdata tran_reference.txt v(RFOUT)
* step run: t_window of values.spice after the edge
alterparam en_from_dc=0
reset
save v(RFOUT) v(EN)
tran 20p $&t_stop 0 20p
wrdata tran_en_step.txt v(RFOUT) v(EN)
echo "tran_runs = 2"
.endc
.end
