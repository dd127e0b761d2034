# pga sizing, written by pinsize size --first-pass from cace/pga.yaml and the gm/ID tables; do not edit.
# Each entry sizes one half where the cell has two; w is the total width of nf single fingers.

[origin]
made_by = "pinsize size --first-pass"
datasheet = "cace/pga.yaml"
datasheet_sha256 = "0c929f0faebd28c6"
models = "b3530d580e5ef761"
i1_ua = 10.0
k = 2
source_v = 0.18
vbp_finger_ua = 5.0
vfb_finger_ua = 0.5
code7_worst_db = 19.05
code7_worst_corner = "fs_hot_low"
code7_aim_db = 19.5
code0_worst_db = 2.44
gm_id_m1 = 22.5
gm_id_m6 = 15.0
trim_ua = 3.0
msw_share = 0.025
load_share = 0.05
swing_worst_mv = 30.2
swing_worst_at = "ss_cold_low M6"
pole_tt_mhz = 4.993

# PGA GM

# input device, gm/ID 22.5 S/A at tt, from the swing rule
[pga_gm.M1]
model = "nfet_01v8_lvt"
w = 30.0
l = 0.5
nf = 6

# I1 on the vbp line
[pga_gm.M2]
model = "pfet_01v8_lvt"
w = 10.0
l = 1.0
nf = 2

# sink of M1, gm/ID 15 S/A at tt
[pga_gm.M6]
model = "nfet_01v8"
w = 10.0
l = 0.5
nf = 2

# k = 2 times M6
[pga_gm.M8]
model = "nfet_01v8"
w = 20.0
l = 0.5
nf = 4

# rs switch, 2.5% of the inner units at every corner
[pga_gm.MSW]
model = "nfet_01v8"
w = 30.0
l = 0.15
nf = 6

# resistor unit of Rs and the load, its length from the output pole at tt
[pga_gm.RU]
model = "res_high_po"
w = 1.41
l = 3.435

# Rs in units, inner units for the 10 dB step of rs
[pga_gm.rs_units]
outer = 2
inner = 10

# PGA CORE

# coupling capacitor unit
[pga_core.C1]
model = "cap_mim_m3_1"
w = 15.7
l = 15.7

# from the divider loss and the bias resistor noise
[pga_core.c1_units]
count = 4

# gate bias resistor unit
[pga_core.RB]
model = "res_xhigh_po"
w = 0.35
l = 13.6

# input high-pass corner
[pga_core.rb_units]
count = 8

# M8 at VDD/2 plus the trim, on the vbp line
[pga_core.M12]
model = "pfet_01v8_lvt"
w = 25.0
l = 1.0
nf = 5

# the trim on the vfb line
[pga_core.M14]
model = "nfet_01v8"
w = 30.0
l = 1.0
nf = 6

# the pga_gm unit
[pga_core.RU]
model = "res_high_po"
w = 1.41
l = 3.435

# fixed pair from code 7, each pair for a 2.5 dB step
[pga_core.load_units]
fixed = 14
pair0 = 32
pair1 = 25
pair2 = 19
pair3 = 14

# 5.0% of pair 0 at ss, 0 C, lowest supply
[pga_core.SW0]
model = "pfet_01v8_lvt"
w = 50.0
l = 0.35
nf = 10

# 5.0% of pair 1 at ss, 0 C, lowest supply
[pga_core.SW1]
model = "pfet_01v8_lvt"
w = 60.0
l = 0.35
nf = 12

# 5.0% of pair 2 at ss, 0 C, lowest supply
[pga_core.SW2]
model = "pfet_01v8_lvt"
w = 80.0
l = 0.35
nf = 16

# 5.0% of pair 3 at ss, 0 C, lowest supply
[pga_core.SW3]
model = "pfet_01v8_lvt"
w = 110.0
l = 0.35
nf = 22

# decoding inverters, logic sizes
[pga_core.INVP]
model = "pfet_01v8"
w = 2.0
l = 0.15

[pga_core.INVN]
model = "nfet_01v8"
w = 1.0
l = 0.15
