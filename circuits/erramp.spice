.subckt erramp avdd avss inp inn vamp bias holdb

* bias, 1 uA in at bias
* reference and copies are single 10 um units at the sinks' current density. drawn as stacks like the sinks,
* their gates held the bias node back for 5 us after start-up release
xmbn bias bias avss avss sg13_hv_nmos w=1.35u l=10u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmnb vbp2 bias avss avss sg13_hv_nmos w=1.35u l=10u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xmbp2 vbp2 vbp2 vbp avdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp vbp vbp avdd avdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbcn vcn vbp avdd avdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* long narrow diode, four 10 um units, puts vcn one cascode vgs above a folding node near 0.8 v
xmbc_1 mbc_1 vcn avss avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbc_2 mbc_2 vcn mbc_1 avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbc_3 mbc_3 vcn mbc_2 avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbc_4 vcn vcn mbc_3 avss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, well tied to the common source
xmtail tail vbp avdd avdd sg13_hv_pmos w=20u l=4u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmina fa inp tail tail sg13_hv_pmos w=147u l=4.5u ng=15 as=49.98p ad=49.98p ps=294.7u pd=294.7u
xminb fb inn tail tail sg13_hv_pmos w=147u l=4.5u ng=15 as=49.98p ad=49.98p ps=294.7u pd=294.7u

* folding sinks and cascodes, sinks in strong inversion so their mismatch refers small to the input
xmfa_1 mfa_1 bias avss avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfa_2 mfa_2 bias mfa_1 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfa_3 mfa_3 bias mfa_2 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfa_4 mfa_4 bias mfa_3 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfa_5 fa bias mfa_4 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfb_1 mfb_1 bias avss avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfb_2 mfb_2 bias mfb_1 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfb_3 mfb_3 bias mfb_2 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfb_4 mfb_4 bias mfb_3 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmfb_5 fb bias mfb_4 avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u
xmcna o1 vcn fa avss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcnb db vcn fb avss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wide-swing cascode mirror load, moderate inversion so that the second stage can match its vsg
xmla_1 mla_1 db avdd avdd sg13_hv_pmos w=29.4u l=10u ng=3 as=9.996p ad=9.996p ps=60.84u pd=60.84u
xmla_2 sla db mla_1 avdd sg13_hv_pmos w=29.4u l=10u ng=3 as=9.996p ad=9.996p ps=60.84u pd=60.84u
xmlb_1 mlb_1 db avdd avdd sg13_hv_pmos w=29.4u l=10u ng=3 as=9.996p ad=9.996p ps=60.84u pd=60.84u
xmlb_2 slb db mlb_1 avdd sg13_hv_pmos w=29.4u l=10u ng=3 as=9.996p ad=9.996p ps=60.84u pd=60.84u
xmcpa o1 vbp2 sla avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcpb db vbp2 slb avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* second stage, source at avdd and cascoded sink
* 10 uA, because its gm is what holds vg to avdd above the loop bandwidth. sized to the loads' vsg, so o1 sits
* at db and the two nmos cascodes see one drain voltage: at 0.4 v apart, the o1 cascode's impact ionization
* current moved with avdd and set the dc supply rejection at ff
xmout vamp o1 avdd avdd sg13_hv_pmos w=63.7u l=4.5u ng=7 as=21.658p ad=21.658p ps=132.16u pd=132.16u
xmskc vamp vcn nsk avss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsk nsk bias avss avss sg13_hv_nmos w=13.7u l=10u ng=2 as=4.658p ad=4.658p ps=28.08u pd=28.08u

* start-up hold
* holdb low clamps o1 one diode drop below avdd, where the output device is just off. clamped to avdd,
* o1 had to slew 0.8 v down through the miller capacitor after release while the sink pulled vg down,
* and vref overshot to twice its final value.
xmhold o1 holdb nhc avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* narrow diode, because 2/4.5 um let the extracted core overshoot 5.6% on some dice at ss_3v0_m40c
xmhc nhc nhc avdd avdd sg13_hv_pmos w=0.5u l=4.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* miller capacitor with zero-nulling resistor
xcc ncc o1 cap_cmim w=52.95u l=52.95u
xrz1 ncc nrz1 avss rppd w=2u l=92u
xrz2 nrz1 nrz2 avss rppd w=2u l=92u
xrz3 nrz2 nrz3 avss rppd w=2u l=92u
xrz4 nrz3 vamp avss rppd w=2u l=92u

.ends
