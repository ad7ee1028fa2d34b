# A limits file with a corner line that is neither text nor a number.
[[corner]]
name = "typ"
process = "tt"
vdd = 1.2 V
temp = 27
