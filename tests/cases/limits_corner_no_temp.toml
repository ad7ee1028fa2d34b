# A limits file whose second corner has no temperature (wac_char must refuse it).
kind = "analog"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14

[[spec]]
name = "s21"
min = 12
