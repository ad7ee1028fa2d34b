# A limits file without a t_en row.
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "ipd"
figure = "pd.ipd_ua"
max = 5
unit = "uA"
