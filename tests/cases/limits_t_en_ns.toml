# A limits file whose t_en row is in ns.
[[spec]]
name = "t_en"
figure = "tran.t_en_us"
max = 1000
unit = "ns"
