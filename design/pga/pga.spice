* pga, written by pinsize views from sizing.toml (sizing fingerprint 688f9a10bbddd952); do not edit
.subckt pga vdd vss inp inn outp outn b3 b2 b1 b0 rs vcm_ref
XCORE inp inn outp outn b3 b2 b1 b0 rs vbp vbi vfb ct vdd vss pga_core
XBIAS vbp vbi vfb ct vcm_ref vdd vss pga_bias
.ends pga
