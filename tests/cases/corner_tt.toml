# One sign-off corner for the opcheck tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
