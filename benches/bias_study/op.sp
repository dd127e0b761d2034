* pga_bias operating point, ct held at VDD/2
.lib @LIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
.param vsup=@VDD@

vdd vdd 0 {vsup}
vss vss 0 0
vct ct 0 {vsup/2}
xb vbp vbi vfb ct vcm_ref vdd vss pga_bias

.control
set num_threads=1
op
@PRINTS@
.endc
.end
