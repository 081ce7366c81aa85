.subckt trimshift avdd avss vdl in on off

* input inverter on vdl, minimum lv sizes for two gates
xmninv inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpinv inb in vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifting latch, sized as the range latch
xmnoff off in avss avss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnon on inb avss avss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpoff off on avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpon on off avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-up bias toward off, as in the range latch: with vdl absent the couplers pull off up and on down
xmnhold on off avss avss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcupoff avdd off cap_cmim w=6u l=6u
xcupon avss on cap_cmim w=6u l=6u

* wire load estimates, metal1 at 0.09 fF/um over the routed length
cwin in avss 4.5f
cwinb inb avss 1f
cwon on avss 3f
cwoff off avss 3f
.ends trimshift

.subckt trim avdd avss vdl vg iref trim0 trim1 trim2 trim3 trim4 trim5

* gate filter as on the core's iref gate, so the trim current carries no more band ripple than iref
* the ladder's gates draw no dc current, so the filter moves no bias
xrf vg vgt avdd rppd w=0.5u l=88u b=7
xcf avdd vgt cap_cmim w=52u l=52u

* pmos current-division ladder on vgt, from avdd, legs of 32 16 8 4 2 1 and a terminator of 1 lsb
* series devices of one gate voltage split the current exactly as an r-2r string does, so the weights
* are unit counts. r is two 1.28/8 um units (64 lsb, about 9% of iref), 2r four of them
xl5_1 l5_1 vgt avdd avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl5_2 l5_2 vgt l5_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl5_3 l5_3 vgt l5_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl5_4 c5 vgt l5_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs1_1 s1_1 vgt avdd avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs1_2 n1 vgt s1_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl4_1 l4_1 vgt n1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl4_2 l4_2 vgt l4_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl4_3 l4_3 vgt l4_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl4_4 c4 vgt l4_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs2_1 s2_1 vgt n1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs2_2 n2 vgt s2_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl3_1 l3_1 vgt n2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl3_2 l3_2 vgt l3_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl3_3 l3_3 vgt l3_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl3_4 c3 vgt l3_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs3_1 s3_1 vgt n2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs3_2 n3 vgt s3_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl2_1 l2_1 vgt n3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl2_2 l2_2 vgt l2_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl2_3 l2_3 vgt l2_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl2_4 c2 vgt l2_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs4_1 s4_1 vgt n3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs4_2 n4 vgt s4_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl1_1 l1_1 vgt n4 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl1_2 l1_2 vgt l1_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl1_3 l1_3 vgt l1_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl1_4 c1 vgt l1_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs5_1 s5_1 vgt n4 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xs5_2 n5 vgt s5_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl0_1 l0_1 vgt n5 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl0_2 l0_2 vgt l0_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl0_3 l0_3 vgt l0_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xl0_4 c0 vgt l0_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xlt_1 lt_1 vgt n5 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xlt_2 lt_2 vgt lt_1 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xlt_3 lt_3 vgt lt_2 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u
xlt_4 ct vgt lt_3 avdd sg13_hv_pmos w=1.28u l=8u ng=1 as=0.4352p ad=0.4352p ps=3.24u pd=3.24u

* leg cascodes on vct, widths in the legs' ratio so every leg's drain sits at one voltage
xc5 vct vct c5 avdd sg13_hv_pmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xc4 o4 vct c4 avdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc3 o3 vct c3 avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc2 o2 vct c2 avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc1 o1 vct c1 avdd sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc0 o0 vct c0 avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xct avss vct ct avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* the 32 lsb leg feeds an nmos diode whose gate is the cascode bias, one vgs above avss, so the cascode
* sources sit near 2 v, clear of iref on every range and of the ladder's pinch-off at 3.0 v
* 4/40 um in four units, for 0.2 lsb sigma against the sign copy
xnd_1 nd_1 vct avss avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnd_2 nd_2 vct nd_1 avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnd_3 nd_3 vct nd_2 avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnd_4 vct vct nd_3 avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 1.9 pf on the diode puts its pole near 200 khz, so the sign copy carries less of the ladder's band ripple
xcvct vct avss cap_cmim w=36u l=36u

* sign: a copy of the 32 lsb leg drawn out of iref when trim5 is high
* long rather than cascoded, because its drain stays within 0.5 v of the diode's on every range
xsk_1 sk_1 vct avss avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsk_2 sk_2 vct sk_1 avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsk_3 sk_3 vct sk_2 avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsk_4 sink vct sk_3 avss sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output bus into iref through 370 kohm with 1 pf to avss, so that the charge a switching leg takes is drawn
* from iref over about 0.4 us rather than at once. the glitch on iref at a code change was 45 mv, enough
* to trouble the q2 array's time steps. the cascodes and the sign copy keep their headroom at the bus
xrt tbus iref avss rppd w=0.5u l=88u b=7
xct tbus avss cap_cmim w=26u l=26u

* steering, onto the bus when the bit is high and into avss when low
* the switches into iref are of least width, because an on switch holds its gate at avdd and couples the
* supply into the string. at 1 um they cost 2.6 db of band rejection at code 31 at ff
xw5 sink on5 tbus avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw4i o4 on4 tbus avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw4o o4 off4 avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw3i o3 on3 tbus avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw3o o3 off3 avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw2i o2 on2 tbus avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw2o o2 off2 avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1i o1 on1 tbus avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw1o o1 off1 avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw0i o0 on0 tbus avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xw0o o0 off0 avss avss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifters, one a bit
xsh0 avdd avss vdl trim0 on0 off0 trimshift
xsh1 avdd avss vdl trim1 on1 off1 trimshift
xsh2 avdd avss vdl trim2 on2 off2 trimshift
xsh3 avdd avss vdl trim3 on3 off3 trimshift
xsh4 avdd avss vdl trim4 on4 off4 trimshift
xsh5 avdd avss vdl trim5 on5 off5 trimshift

* wire load estimates, metal1 at 0.09 fF/um over the routed length
* vgt runs along the 38 ladder gates, about 200 um, vct to seven cascodes and the sign copy, and iref 100 um to the string
cwvg vg avss 4.5f
cwvgt vgt avss 18f
cwvct vct avss 9f
cwiref iref avss 9f
cwsink sink avss 3f
cwtbus tbus avss 4f
cwn1 n1 avss 1f
cwn2 n2 avss 1f
cwn3 n3 avss 1f
cwn4 n4 avss 1f
cwn5 n5 avss 1f
cws1_1 s1_1 avss 0.3f
cws2_1 s2_1 avss 0.3f
cws3_1 s3_1 avss 0.3f
cws4_1 s4_1 avss 0.3f
cws5_1 s5_1 avss 0.3f
cwl5_1 l5_1 avss 0.3f
cwl5_2 l5_2 avss 0.3f
cwl5_3 l5_3 avss 0.3f
cwl4_1 l4_1 avss 0.3f
cwl4_2 l4_2 avss 0.3f
cwl4_3 l4_3 avss 0.3f
cwl3_1 l3_1 avss 0.3f
cwl3_2 l3_2 avss 0.3f
cwl3_3 l3_3 avss 0.3f
cwl2_1 l2_1 avss 0.3f
cwl2_2 l2_2 avss 0.3f
cwl2_3 l2_3 avss 0.3f
cwl1_1 l1_1 avss 0.3f
cwl1_2 l1_2 avss 0.3f
cwl1_3 l1_3 avss 0.3f
cwl0_1 l0_1 avss 0.3f
cwl0_2 l0_2 avss 0.3f
cwl0_3 l0_3 avss 0.3f
cwlt_1 lt_1 avss 0.3f
cwlt_2 lt_2 avss 0.3f
cwlt_3 lt_3 avss 0.3f
cwc5 c5 avss 2f
cwc4 c4 avss 2f
cwc3 c3 avss 2f
cwc2 c2 avss 2f
cwc1 c1 avss 2f
cwc0 c0 avss 2f
cwct ct avss 2f
cwo0 o0 avss 3f
cwo1 o1 avss 3f
cwo2 o2 avss 3f
cwo3 o3 avss 3f
cwo4 o4 avss 3f
cwnd_1 nd_1 avss 0.5f
cwnd_2 nd_2 avss 0.5f
cwnd_3 nd_3 avss 0.5f
cwsk_1 sk_1 avss 0.5f
cwsk_2 sk_2 avss 0.5f
cwsk_3 sk_3 avss 0.5f

.ends trim
