* model file for the tests of measure.settled
.subckt other c b e
r1 c e 1k
.ends other

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ re = '12*vbic_re'
.ends npn13G2
