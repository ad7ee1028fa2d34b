# A limits file with two t_en rows.
[[spec]]
name = "t_en"
figure = "tran.t_en_us"
max = 1
unit = "us"

[[spec]]
name = "t_en_again"
figure = "tran.t_en_us"
max = 2
unit = "us"
