.subckt oscillator tp tn cp cn vbn vtune vmid band0 band1 band2 vss

xcore tp tn cp cn vbn vss core
xvaractor tp tn vtune vmid vss varactor
xbank tp tn band0 band1 band2 vmid vss band_bank

* fixed tank capacitance, sets the top band
xcfix tp tn cap_cmim w=12.2u l=12.2u

.ends oscillator
