# Test input: the locked limits file with the s21 row in mdB.
# lna_core: the specification of the inductively degenerated cascode LNA core
# for 2.4 GHz sensor radios on IHP SG13G2. Binding at typ, ff and ss, after
# extraction. Stretch rows are measured and printed and gate nothing.
# Locked: the project copies this file unchanged and includes it. No limit
# here is ever revised or eased.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.26
temp = 125

[[spec]]
name = "s21"
figure = "sp.s21_db"
min = 12
unit = "mdB"
about = "forward gain at 2.44 GHz between 50 ohm ports, inductors modelled with Q = 10"
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 3.5
unit = "dB"
about = "noise figure at 2.44 GHz from a 50 ohm source at 290 K"
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -10
unit = "dB"
about = "input reflection, worst point over 2.40-2.48 GHz"
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 4
unit = "mA"
about = "supply current enabled: current from VDD plus the IBIAS reference"
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "t_en"
figure = "tran.t_en_us"
max = 1
unit = "us"
about = "from EN rising to S21 within 1 dB of its final value"
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "ipd"
figure = "pd.ipd_ua"
max = 5
unit = "uA"
about = "power-down current: VDD plus IBIAS with EN low, at the hot corner"
corners = ["hot"]
reason = "the specification binds the power-down current at the hot corner"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -10
unit = "dBm"
about = "input third-order intercept, two tones at 2.440 and 2.450 GHz"
stretch = true
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "s12"
figure = "sp.s12_db"
max = -30
unit = "dB"
about = "reverse isolation, worst point over 2.40-2.48 GHz"
stretch = true
corners = ["typ", "ff", "ss"]
reason = "the specification binds this row at typ, ff and ss"

[[spec]]
name = "idd_mc"
figure = "op.idd_ma"
max = 4
unit = "mA"
samples = 30
about = "bias-mirror current under mismatch: every sample holds"
corners = ["typ"]
reason = "mismatch is simulated at the typical corner"

[[spec]]
name = "s21_mc"
figure = "sp.s21_db"
min = 12
unit = "dB"
samples = 30
about = "S21 at 2.44 GHz under mismatch: every sample holds"
corners = ["typ"]
reason = "mismatch is simulated at the typical corner"
