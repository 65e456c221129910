settling of the frequency after enable, band 4 and vtune 0.6 V
.include fixture.spice

.control
save v(xdut.i_tp) v(xdut.i_tn)
tran 2p 100n 0 2p
wrdata settling.txt v(xdut.i_tp) v(xdut.i_tn)
.endc
.end
