.subckt erramp avdd avss inp inn vamp bias holdb

* bias, 1 uA in at bias
* the reference and the copies are single 10 um units at the sinks' current density. sized like the sinks,
* their gates held the bias node back for 5 us after start-up release.
xmbn bias bias avss avss sg13_hv_nmos w=1.4u l=10u ng=1 as=2.822p ad=2.822p ps=17.28u pd=17.28u
xmnb vbp2 bias avss avss sg13_hv_nmos w=1.4u l=10u ng=1 as=2.822p ad=2.822p ps=17.28u pd=17.28u
xmbp2 vbp2 vbp2 vbp avdd sg13_hv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp vbp vbp avdd avdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmbcn vcn vbp avdd avdd sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* long narrow diode puts vcn one cascode vgs above a folding node near 0.8 v
xmbc vcn vcn avss avss sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, well tied to the common source
xmtail tail vbp avdd avdd sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmina fa inp tail tail sg13_hv_pmos w=146.95u l=4.5u ng=1 as=49.96p ad=49.96p ps=294.6u pd=294.6u
xminb fb inn tail tail sg13_hv_pmos w=146.95u l=4.5u ng=1 as=49.96p ad=49.96p ps=294.6u pd=294.6u

* folding sinks and cascodes, sinks in strong inversion so their mismatch refers small to the input
xmfa fa bias avss avss sg13_hv_nmos w=16.65u l=60u ng=1 as=5.661p ad=5.661p ps=33.98u pd=33.98u
xmfb fb bias avss avss sg13_hv_nmos w=16.65u l=60u ng=1 as=5.661p ad=5.661p ps=33.98u pd=33.98u
xmcna o1 vcn fa avss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcnb db vcn fb avss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wide-swing cascode mirror load
xmla sla db avdd avdd sg13_hv_pmos w=10.15u l=20u ng=1 as=3.451p ad=3.451p ps=20.98u pd=20.98u
xmlb slb db avdd avdd sg13_hv_pmos w=10.15u l=20u ng=1 as=3.451p ad=3.451p ps=20.98u pd=20.98u
xmcpa o1 vbp2 sla avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcpb db vbp2 slb avdd sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* second stage, source at avdd and cascoded sink
xmout vamp o1 avdd avdd sg13_hv_pmos w=57.95u l=4.5u ng=1 as=19.7p ad=19.7p ps=116.6u pd=116.6u
xmskc vamp vcn nsk avss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsk nsk bias avss avss sg13_hv_nmos w=2.8u l=10u ng=1 as=5.661p ad=5.661p ps=33.98u pd=33.98u

* start-up hold
* holdb low clamps o1 one diode drop below avdd, where the output device is just off. Clamping to avdd
* left o1 to slew 0.8 V down through the miller capacitor after release while the sink pulled vg down,
* and vref overshot to twice its final value.
xmhold o1 holdb nhc avdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhc nhc nhc avdd avdd sg13_hv_pmos w=2u l=4.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller capacitor with zero-nulling resistor
xcc ncc o1 cap_cmim w=52.95u l=52.95u
xrz1 ncc nrz1 avss rppd w=2u l=92u
xrz2 nrz1 nrz2 avss rppd w=2u l=92u
xrz3 nrz2 nrz3 avss rppd w=2u l=92u
xrz4 nrz3 vamp avss rppd w=2u l=92u
* wire load estimates, metal1 at 0.09 fF/um over the routed length
* bias and vcn reach the sinks of both stages, o1 runs from the folding node to the output device and the miller capacitor
cwbias bias avss 5f
cwvbp vbp avss 4f
cwvbp2 vbp2 avss 4f
cwvcn vcn avss 6f
cwtail tail avss 3f
cwinp inp avss 3f
cwinn inn avss 3f
cwfa fa avss 2f
cwfb fb avss 2f
cwo1 o1 avss 5f
cwdb db avss 4f
cwsla sla avss 1f
cwslb slb avss 1f
cwvamp vamp avss 5f
cwnsk nsk avss 1f
cwnhc nhc avss 1f
cwholdb holdb avss 2f
cwncc ncc avss 1f
cwnrz1 nrz1 avss 1f
cwnrz2 nrz2 avss 1f
cwnrz3 nrz3 avss 1f
.ends
