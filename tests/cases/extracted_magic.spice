* bgcore, extracted by Magic
.subckt bgcore avdd avss va vb
X0 xerramp_fb va xerramp_tail xerramp_tail sg13_hv_pmos ad=1.862p pd=10.18u as=3.332p ps=20.28u w=9.8u l=4.5u pre_layout=0
X181 xbandgap_xarray_qe xbandgap_xarray_qe avss avss npn13g2 nx=1
X182 va va avss avss npn13g2 nx=1 selft=0
X469 avdd avdd avdd avss npn13g2 nx=1
X6 xbandgap_xarray_qe net_62 avss rppd l=91.99999u w=2u b=0
Cw0 avdd avss 1.7103e-13
.ends
