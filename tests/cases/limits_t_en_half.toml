# A limits file whose t_en row allows 0.5 us.
[[spec]]
name = "t_en"
figure = "tran.t_en_us"
max = 0.5
unit = "us"
corners = ["typ", "ff", "ss"]
