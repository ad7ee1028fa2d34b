# A limits file whose t_en limit carries its unit.
[[spec]]
name = "t_en"
figure = "tran.t_en_us"
max = 1 us
unit = "us"
