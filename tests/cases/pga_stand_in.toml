[origin]
made_by = "hand"
i1_ua = 10.0
source_v = 0.18
vbp_finger_ua = 5.0
vfb_finger_ua = 0.5

[pga_gm.M1]
model = "nfet_01v8_lvt"
w = 20.0
l = 0.5
nf = 4
