* qvco and the bias block at their ports, every pin through 1 kohm
.param enable={vdd} band=4 vtune=0.6 trim=4
.param band_bit0={band-2*floor(band/2)} band_bit1={floor(band/2)-2*floor(band/4)} band_bit2={floor(band/4)}
.param trim_bit0={trim-2*floor(trim/2)} trim_bit1={floor(trim/2)-2*floor(trim/4)} trim_bit2={floor(trim/4)}

vsupply vdd 0 {vdd}
venable en 0 {enable}
vvtune vtune_drive 0 {vtune}
vband0 band0_drive 0 {band_bit0 * vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band_bit1 * vdd}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band_bit2 * vdd}
rband2 band2_drive band2 1k
vtrim0 trim0_drive 0 {trim_bit0 * vdd}
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 {trim_bit1 * vdd}
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 {trim_bit2 * vdd}
rtrim2 trim2_drive trim2 1k

xbias en trim0 trim1 trim2 vbn_i vbn_q vbn_buffer vref vdd 0 bias
xdut tp tn q_tp q_tn vbn_i vbn_q vtune vref band0 band1 band2 0 qvco
