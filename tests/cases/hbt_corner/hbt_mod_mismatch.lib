* model file with a mismatch area, in the form of the kit's, for the tests of measure.settled
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1
.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1 area=qarea
.model npn13G2_NX_vbic npn
+ level = 9
+ re = '12*vbic_re'
Rsub s1 bn R = '300+100*Nx'
.ends npn13G2
