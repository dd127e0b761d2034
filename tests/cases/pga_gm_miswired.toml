# Body of M1N drawn on its own source instead of vss
find = "{name=l4 lab=vss}"
replace = "{name=l4 lab=sn}"
device = "XM1N"
