.subckt buffer avdd avss inp fb out ibias

* bias, 2 uA diode and 1 uA legs, l matches the folding sinks for the 1:3 ratio
xmbn ibias ibias avss avss sg13_hv_nmos w=4.15u l=15u ng=1 as=1.411p ad=1.411p ps=8.98u pd=8.98u
xmbtl vbp ibias avss avss sg13_hv_nmos w=2.05u l=15u ng=1 as=0.697p ad=0.697p ps=4.78u pd=4.78u
xmbcl vbpc ibias avss avss sg13_hv_nmos w=2.05u l=15u ng=1 as=0.697p ad=0.697p ps=4.78u pd=4.78u

* tail reference, 1/8 of xmtail
xmbt vbp vbp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbcn vbnc vbp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos cascode bias
* The diode is long and narrow so that its overdrive sets the folding nodes near 0.65 V,
* clear of the sinks' saturation and of the pair's drain limit with inp at 0.6 V.
xmbnc vbnc vbnc avss avss sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos cascode bias, about 0.5 V across the loads
xmbpc vbpc vbpc avdd avdd sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 8 uA
xmtail tail vbp avdd avdd sg13_hv_pmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* input pair, 330 um2 for offset, gm/id 10 to 13
* The pair and the pmos cascodes sit in wells of their own, tied to their sources.
xmina folda inp tail tail sg13_hv_pmos w=139.55u l=3u ng=1 as=47.45p ad=47.45p ps=279.8u pd=279.8u
xminb foldb fb tail tail sg13_hv_pmos w=139.55u l=3u ng=1 as=47.45p ad=47.45p ps=279.8u pd=279.8u

* folding sinks, 6 uA, 324 um2 for offset
xmfa folda ibias avss avss sg13_hv_nmos w=12.4u l=15u ng=1 as=4.216p ad=4.216p ps=25.48u pd=25.48u
xmfb foldb ibias avss avss sg13_hv_nmos w=12.4u l=15u ng=1 as=4.216p ad=4.216p ps=25.48u pd=25.48u

* nmos cascodes
xmcna mirror vbnc folda avss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcnb g2 vbnc foldb avss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wide-swing load, 2 uA
* Keep the load gate area small, because it sets the mirror pole (192 um2 each costs 10 degrees).
xmla loada mirror avdd avdd sg13_hv_pmos w=4.45u l=4.5u ng=1 as=1.513p ad=1.513p ps=9.58u pd=9.58u
xmlb loadb mirror avdd avdd sg13_hv_pmos w=4.45u l=4.5u ng=1 as=1.513p ad=1.513p ps=9.58u pd=9.58u

* pmos cascodes, wide for a low saturation voltage
xmcpa mirror vbpc loada loada sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmcpb g2 vbpc loadb loadb sg13_hv_pmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* compensation, 5.2 pF for 1 MHz
* It goes to avss so that g2 stays still when avdd moves.
xcc avss g2 cap_cmim w=84u l=84u

* follower, wide for a small gate drive at ss
xmfol avdd g2 out avss sg13_hv_nmos w=42.05u l=4.5u ng=1 as=14.3p ad=14.3p ps=84.78u pd=84.78u

* follower sink, 6 uA
xmfsk out ibias avss avss sg13_hv_nmos w=12.4u l=15u ng=1 as=4.216p ad=4.216p ps=25.48u pd=25.48u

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
.ends
