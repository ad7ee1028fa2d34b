* lna_core tran bench: start-up time from EN rising (design review R4)
* Question: from EN rising, how long until the output envelope stays within +-1 dB of its final
* value? Limit 1 us. A -40 dBm tone at 2.44 GHz drives the pad from a 50 ohm source; RFOUT is loaded
* with 50 ohm. Two runs in one deck: first EN high from DC for 0.3 us (the reference), then EN
* stepping from VSS to VDD at t_edge = 50 ns, with the IBIAS reference following EN, to 1.1 us.
* Each run writes v(RFOUT) to a file in the run folder; the post script scripts/t_en.py reads both
* and prints t_en_us in us. The step run ends 1.05 us after the edge: t_en_us reads 1.05 when the
* envelope never settles, or when it is not at least 20 dB below the reference before the edge
* (EN does not control the core).
.include values.spice
.include network.spice
.param vdd=1.2
.param t_edge=50n t_rise=1n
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
tran 20p 0.3u 0 20p
wrdata tran_reference.txt v(RFOUT)
alterparam en_from_dc=0
reset
save v(RFOUT) v(EN)
tran 20p 1.1u 0 20p
wrdata tran_en_step.txt v(RFOUT) v(EN)
echo "tran_runs = 2"
.endc
.end
