* lna_core tran bench: start-up time from EN rising (design review R4)
* Question: from EN rising, how long until the output envelope stays within +-1 dB of its final
* value? Limit 1 us. A -40 dBm tone at 2.44 GHz drives the pad from a 50 ohm source; RFOUT is loaded
* with 50 ohm. Two runs in one deck:
*   reference  EN and the IBIAS reference high from DC, 40 ns; the post script takes the median
*              envelope of the last 20 ns and fails unless each period there lies within 0.1 dB
*   step       EN stepping from VSS to VDD at t_edge = 25 ns (61 carrier periods), with the IBIAS
*              reference following EN, then the step window t_window of values.spice
* The step window is at least five times the core's slowest bias time constant (RB with the caps
* on M1's gate), which make benches works out from sizing.json (design review N5). Each run writes
* v(RFOUT) to a file in the run folder; the post script scripts/t_en.py reads both and prints
* t_en_us, the time constants and the window.
* An unsettled core reads t_en_us = 2, twice the limit, so the row fails and never passes: when the
* envelope is not inside +-1 dB of the reference at the window's end, or not at least 20 dB below it
* before the edge (EN does not control the core).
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
