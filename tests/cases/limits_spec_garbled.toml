# A limits file with a spec line that is not key = value.
[[corner]]
name = "typ"

[[spec]]
name = "t_en"
figure = "tran.t_en_us"
max
unit = "us"
