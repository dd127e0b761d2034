[rings.pair]
kind = "n"
length = 0.5
gates = 2

[rings.tail]
kind = "n"
length = 1.0
gates = 3

[rings.load]
kind = "p"
length = 1.0
gates = 2
