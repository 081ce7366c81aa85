.subckt startup avdd avss vg va vb holdb

* pinched pull-up, about 0.35 uA and the only standing current
* two 0.45/60 um devices, each drawn as six 10 um units
xmpu1_1 pu1_1 avss npu avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu1_2 pu1_2 avss pu1_1 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu1_3 pu1_3 avss pu1_2 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu1_4 pu1_4 avss pu1_3 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu1_5 pu1_5 avss pu1_4 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu1_6 kick avss pu1_5 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu2_1 pu2_1 avss avdd avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu2_2 pu2_2 avss pu2_1 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu2_3 pu2_3 avss pu2_2 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu2_4 pu2_4 avss pu2_3 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu2_5 pu2_5 avss pu2_4 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmpu2_6 npu avss pu2_5 avdd sg13_hv_pmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* fourteen replicas of a q1 unit, which outpull the pull-up once the core hbts carry about a quarter of their current
xqr1 kick va avss avss npn13G2 Nx=1 selft=0
xqr2 kick va avss avss npn13G2 Nx=1 selft=0
xqr3 kick va avss avss npn13G2 Nx=1 selft=0
xqr4 kick va avss avss npn13G2 Nx=1 selft=0
xqr5 kick va avss avss npn13G2 Nx=1 selft=0
xqr6 kick va avss avss npn13G2 Nx=1 selft=0
xqr7 kick va avss avss npn13G2 Nx=1 selft=0
xqr8 kick va avss avss npn13G2 Nx=1 selft=0
xqr9 kick va avss avss npn13G2 Nx=1 selft=0
xqr10 kick va avss avss npn13G2 Nx=1 selft=0
xqr11 kick va avss avss npn13G2 Nx=1 selft=0
xqr12 kick va avss avss npn13G2 Nx=1 selft=0
xqr13 kick va avss avss npn13G2 Nx=1 selft=0
xqr14 kick va avss avss npn13G2 Nx=1 selft=0

* current-limited pull-down on vg
* 2 um wide, because the 10 uA second stage at its clamp held vg against a 0.45 um pull-down, and start-up at ss,
* 3.0 v and 85 c took 30.8 us. the filter on the iref gate keeps the stronger pull into vref's overshoot
xmkg vg kick avss avss sg13_hv_nmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pulls vb below va, so the amplifier asks for more current until release
xmkb vb kick avss avss sg13_hv_nmos w=0.45u l=10u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* holds the amplifier's output stage off until release, so an amplifier without bias or with adverse offset cannot pull vg up against the kick
xmhn holdb kick avss avss sg13_hv_nmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmhp holdb kick avdd avdd sg13_hv_pmos w=0.45u l=1u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* wire load estimates, metal1 at 0.09 fF/um over the routed length
* kick runs along fourteen replica collectors and four gates, about 100 um, and holdb 100 um to the core
cwkick kick avss 9f
cwvg vg avss 4.5f
cwva va avss 5.5f
cwvb vb avss 4.5f
cwnpu npu avss 0.5f
cwpu1_1 pu1_1 avss 0.3f
cwpu1_2 pu1_2 avss 0.3f
cwpu1_3 pu1_3 avss 0.3f
cwpu1_4 pu1_4 avss 0.3f
cwpu1_5 pu1_5 avss 0.3f
cwpu2_1 pu2_1 avss 0.3f
cwpu2_2 pu2_2 avss 0.3f
cwpu2_3 pu2_3 avss 0.3f
cwpu2_4 pu2_4 avss 0.3f
cwpu2_5 pu2_5 avss 0.3f
cwholdb holdb avss 9f
.ends
