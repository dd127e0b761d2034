# LEF abstract of the pga from its GDS: pins on their own metal, every other shape as obstruction
drc off
gds readonly true
gds read build/gds/pga.gds
load pga
select top cell

# DIRECTIONS AND USES
# GDS keeps no port class, so each port's label is found and given its class again
foreach net {vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref} {
    findlabel $net
    switch $net {
        vdd { port class inout; port use power }
        vss { port class inout; port use ground }
        outp - outn - vcm_ref { port class output; port use signal }
        default { port class input; port use signal }
    }
}

file mkdir build/lef
lef write build/lef/pga_magic.lef -hide
quit -noprompt
