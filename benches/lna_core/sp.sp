* lna_core sp bench: S parameters between 50 ohm ports, 2.30-2.60 GHz in 10 MHz steps
* Question: does the core with its bench inductors give S21 >= 12 dB at 2.44 GHz, and S11 <= -10 dB
* over 2.40-2.48 GHz? Port 1 drives the RF pad, port 2 loads RFOUT. EN high, IBIAS on.
* Figures: s21_db at 2.44 GHz; s11_db and s12_db, the worst (greatest) point over 2.40-2.48 GHz;
* s22_db at 2.44 GHz; all in dB. f_pk_ghz, the frequency of the S21 peak on the grid, in GHz
* (design review R11: the output tank resonates at f0 with Cdb, Cgd and Cout's reflected part).
* The grid puts 2.44 GHz on point 14 and 2.40-2.48 GHz on points 10-18: ngspice 45's meas does
* not work on an sp plot, so the figures come from indexing.
.include values.spice
.include network.spice
.param vdd=1.2
VP1 PAD 0 dc 0 ac 1 portnum 1 z0 50
VP2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50
VEN EN 0 {vdd}
IBIAS 0 IBIAS {ibias}
.control
sp lin 31 2.30e9 2.60e9
let f_check = frequency[14]
if abs(f_check - 2.44e9) > 1
  echo "sp grid error: point 14 is not 2.44 GHz"
  quit 1
end
let s21_all = db(S_2_1)
let s11_all = db(S_1_1)
let s12_all = db(S_1_2)
let s22_all = db(S_2_2)
let s21_db = s21_all[14]
let s11_db = vecmax(s11_all[10,18])
let s12_db = vecmax(s12_all[10,18])
let s22_db = s22_all[14]
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s12_db = $&s12_db"
echo "s22_db = $&s22_db"
let s21_pk = vecmax(s21_all)
let k = 0
let k_pk = -1
while k < length(s21_all)
  if s21_all[k] >= s21_pk
    let k_pk = k
  end
  let k = k + 1
end
let f_pk_ghz = frequency[k_pk] / 1e9
echo "f_pk_ghz = $&f_pk_ghz"
.endc
.end
