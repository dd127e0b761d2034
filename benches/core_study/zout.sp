* Output impedance of each side of code 7 against the centre tap, input at rest, @CORNER@, @TEMP@ C, @VDD@ V
.lib @LIB@ @CORNER@
.temp @TEMP@
.param vsup=@VDD@
.include standins.inc
iop 0 outp dc 0 ac 0.5
ion 0 outn dc 0 ac -0.5

.control
set num_threads=1
alter vid acmag=0
ac lin 1 2e6 2e6
* half a unit of differential current, so y is the admittance of one side
let y = 1 / (v(outp) - v(outn))
let r_side_kohm = 1e-3 / real(y)
let c_side_pf = 1e12 * imag(y) / (2 * pi * 2e6)
let pole_mhz = 1e-6 / (2 * pi * r_side_kohm * 1e3 * c_side_pf * 1e-12)
print r_side_kohm c_side_pf pole_mhz
.endc
.end
