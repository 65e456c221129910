.subckt oscillator tp tn cp cn vbn vtune vref band0 band1 band2 vss

xcore tp tn cp cn vbn vss core
xvaractor tp tn vtune vref vss varactor
xbank tp tn band0 band1 band2 vref vss band_bank

* fixed tank capacitance, sets the top band; 83 fF, sized so that with the drawn wiring,
* about 65 fF across each tank and more on the varactor, bank and core nodes, band 4 at
* vtune 0.6 V sits at 5.9 GHz (Magic's extraction of layout/qvco.py at tt)
xcfix tp tn cap_cmim w=7.4u l=7.4u

.ends oscillator
