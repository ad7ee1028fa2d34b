* lna_core tran bench: start-up time from EN rising (design review R4, R22, R23)
* Question: from EN rising, how long until the output envelope stays within +-1 dB of its final
* value? Limit 1 us. A -40 dBm tone at 2.44 GHz drives the pad from a 50 ohm source; RFOUT is loaded
* with 50 ohm. The interface: the IBIAS reference follows EN, on with it and off with it, as in the
* pd bench. Two runs in one deck:
*   reference  EN and the IBIAS reference high from DC, 40 ns; the post script takes the median
*              envelope of the last 20 ns and fails unless each period there lies within 0.1 dB
*   step       EN and the IBIAS reference stepping together from off to on at t_edge = 25 ns
*              (61 carrier periods), then the step window t_window of values.spice
* The step window is five times the core's slowest bias time constant (RB with the caps on M1's
* gate), which make benches works out from sizing.json (design review N5), and at most the
* specification's t_en limit, t_en_max in values.spice. Each run writes v(RFOUT) to a file in the
* run folder; the post script scripts/t_en.py reads both and prints t_en_us, the time constants
* and the window.
* An unsettled core reads t_en_us = 2, twice the limit, so the row fails: when the envelope over
* the window's last fifth strays more than 0.5 dB from the reference or moves more than 0.1 dB,
* or when it is not at least 20 dB below the reference before the edge.
* What the step run shows: a core that EN turns on, and how fast. A core that EN cannot turn on
* (EN open, held off by its pull-down in both runs: the en_open fault) reads 2. A core whose enable
* switches stay on is not seen here: its reference is off until the edge, so it starts from zero
* like a good one. EN low with the reference on is outside the interface and not simulated.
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
