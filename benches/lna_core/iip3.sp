* lna_core iip3 bench: input third-order intercept, two tones at 2.440 and 2.450 GHz
* Question: is IIP3 >= -10 dBm (stretch row)? Two tones of -45 dBm each, available from a 50 ohm
* source, drive the pad; RFOUT is loaded with 50 ohm. EN high, IBIAS on, from the DC operating
* point. The run settles for 50 ns, then v(RFOUT) over the next 100 ns, which holds whole
* numbers of periods of both tones (244 and 245) and of both third-order products (2.430 GHz, 243;
* 2.460 GHz, 246), is written to a file; the post script scripts/iip3.py takes one DFT bin at each
* frequency and prints iip3_dbm (the lower of the two sides) and the figures it rests on.
.include values.spice
.include network.spice
.param vdd=1.2
* -45 dBm available from 50 ohm: EMF amplitude sqrt(8 * 50 ohm * 3.162e-8 W) = 3.557 mV per tone;
* at -45 dBm the products lie about 60 dB under the tones, in the small-signal range
.param vs_amp=3.557m f1=2.440e9 f2=2.450e9
.option reltol=1e-4
VS1 SRC_EMF MID_EMF dc 0 sin(0 {vs_amp} {f1})
VS2 MID_EMF 0 dc 0 sin(0 {vs_amp} {f2})
RSRC SRC_EMF PAD 50
RLOAD RFOUT 0 50
VEN EN 0 {vdd}
IBIAS 0 IBIAS {ibias}
.control
save v(RFOUT)
tran 20p 150n 50n 20p
wrdata iip3_window.txt v(RFOUT)
echo "iip3_pin_dbm = -45"
.endc
.end
