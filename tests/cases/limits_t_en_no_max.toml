# A limits file whose t_en row has a min and no max.
[[spec]]
name = "t_en"
figure = "tran.t_en_us"
min = 0
unit = "us"
