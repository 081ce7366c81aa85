.subckt buffer avdd avss inp fb out ibias

* bias, 2 uA diode and 1 uA legs, each a stack of two 10 um units like the folding sinks for the 1:4 ratio
xmbn_1 mbn_1 ibias avss avss sg13_hv_nmos w=5.45u l=10u ng=1 as=1.853p ad=1.853p ps=11.58u pd=11.58u
xmbn_2 ibias ibias mbn_1 avss sg13_hv_nmos w=5.45u l=10u ng=1 as=1.853p ad=1.853p ps=11.58u pd=11.58u
xmbtl_1 mbtl_1 ibias avss avss sg13_hv_nmos w=2.75u l=10u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xmbtl_2 vbp ibias mbtl_1 avss sg13_hv_nmos w=2.75u l=10u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xmbcl_1 mbcl_1 ibias avss avss sg13_hv_nmos w=2.75u l=10u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xmbcl_2 vbpc ibias mbcl_1 avss sg13_hv_nmos w=2.75u l=10u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u

* tail reference, 1/8 of xmtail
xmbt vbp vbp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbcn vbnc vbp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos cascode bias
* the diode is long and narrow, four 10 um units, so that its overdrive sets the folding nodes near 0.65 v,
* clear of the sinks' saturation and of the pair's drain limit with inp at 0.6 v
xmbnc_1 mbnc_1 vbnc avss avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbnc_2 mbnc_2 vbnc mbnc_1 avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbnc_3 mbnc_3 vbnc mbnc_2 avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbnc_4 vbnc vbnc mbnc_3 avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos cascode bias, about 0.1 v over saturation on the loads at ss and -40 c, so the output cascode
* keeps about 0.1 v too with the input at 1.26 v and the follower's gate near 2.45 v
xmbpc vbpc vbpc avdd avdd sg13_hv_pmos w=3.5u l=10u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u

* tail, 8 uA
xmtail tail vbp avdd avdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* input pair, 330 um2 for offset, gm/id 10 to 13
* the pair and the pmos cascodes sit in wells of their own, tied to their sources
xmina folda inp tail tail sg13_hv_pmos w=139.3u l=3u ng=14 as=47.36p ad=47.36p ps=279.3u pd=279.3u
xminb foldb fb tail tail sg13_hv_pmos w=139.3u l=3u ng=14 as=47.36p ad=47.36p ps=279.3u pd=279.3u

* folding sinks, 8 uA, 438 um2 for offset
* they carry the whole tail, so in a slew the folding node that takes it stays put and the pair keeps
* out of triode. at 6 uA the node rose to 1.7 V and the pair's gate charge disturbed the tap by 55 mV
xmfa_1 mfa_1 ibias avss avss sg13_hv_nmos w=21.9u l=10u ng=3 as=7.446p ad=7.446p ps=44.48u pd=44.48u
xmfa_2 folda ibias mfa_1 avss sg13_hv_nmos w=21.9u l=10u ng=3 as=7.446p ad=7.446p ps=44.48u pd=44.48u
xmfb_1 mfb_1 ibias avss avss sg13_hv_nmos w=21.9u l=10u ng=3 as=7.446p ad=7.446p ps=44.48u pd=44.48u
xmfb_2 foldb ibias mfb_1 avss sg13_hv_nmos w=21.9u l=10u ng=3 as=7.446p ad=7.446p ps=44.48u pd=44.48u

* nmos cascodes
xmcna mirror vbnc folda avss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcnb g2 vbnc foldb avss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wide-swing load, 4 uA
* keep the load gate area small, because it sets the mirror pole (192 um2 each costs 10 degrees)
xmla loada mirror avdd avdd sg13_hv_pmos w=13u l=6.5u ng=2 as=4.42p ad=4.42p ps=26.68u pd=26.68u
xmlb loadb mirror avdd avdd sg13_hv_pmos w=13u l=6.5u ng=2 as=4.42p ad=4.42p ps=26.68u pd=26.68u

* pmos cascodes, wide for a low saturation voltage, 8 um a microamp
xmcpa mirror vbpc loada loada sg13_hv_pmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xmcpb g2 vbpc loadb loadb sg13_hv_pmos w=32u l=1u ng=4 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* compensation, 10.6 pF for 1 MHz
* it goes to avss so that g2 stays still when avdd moves
xcc avss g2 cap_cmim w=84u l=84u

* follower, wide for a small gate drive at ss
xmfol avdd g2 out avss sg13_hv_nmos w=42u l=4.5u ng=5 as=14.28p ad=14.28p ps=84.68u pd=84.68u

* follower sink, 6 uA
xmfsk_1 mfsk_1 ibias avss avss sg13_hv_nmos w=16.4u l=10u ng=2 as=5.576p ad=5.576p ps=33.48u pd=33.48u
xmfsk_2 out ibias mfsk_1 avss sg13_hv_nmos w=16.4u l=10u ng=2 as=5.576p ad=5.576p ps=33.48u pd=33.48u

* wire load estimates, metal1 at 0.09 fF/um over the routed length
* out is the pin route to the ADC, g2 runs from the folding node to the follower and the compensation capacitor
cwinp inp avss 4f
cwfb fb avss 4f
cwout out avss 18f
cwibias ibias avss 3f
cwvbp vbp avss 3f
cwvbpc vbpc avss 3f
cwvbnc vbnc avss 3f
cwtail tail avss 3f
cwfolda folda avss 2f
cwfoldb foldb avss 2f
cwmirror mirror avss 3f
cwg2 g2 avss 5f
cwloada loada avss 1f
cwloadb loadb avss 1f
cwmbn_1 mbn_1 avss 0.5f
cwmbtl_1 mbtl_1 avss 0.5f
cwmbcl_1 mbcl_1 avss 0.5f
cwmbnc_1 mbnc_1 avss 0.5f
cwmbnc_2 mbnc_2 avss 0.5f
cwmbnc_3 mbnc_3 avss 0.5f
cwmfa_1 mfa_1 avss 0.5f
cwmfb_1 mfb_1 avss 0.5f
cwmfsk_1 mfsk_1 avss 0.5f
.ends
