.include bandgap_array.spice
.subckt bandgap avdd avss vg va vb iref ibias iamp

* mirror legs on vg, each cascoded at vcp
* 16/16 in strong inversion, so each leg matches to 0.1% sigma, drawn as two 8 um units of two fingers
xm1_1 m1_1 vg avdd avdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm1_2 s1 vg m1_1 avdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm1c va vcp s1 avdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
xm2_1 m2_1 vg avdd avdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm2_2 s2 vg m2_1 avdd sg13_hv_pmos w=16u l=8u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
xm2c vb vcp s2 avdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u

* iref at 0.9475 of the branch current centres vref on the 15-unit string
* its gate vg3 is vg through a low-pass of about 1.5 us to avdd. above the core loop's bandwidth vg no longer
* follows avdd, and the filter keeps that error out of iref. narrow rppd, about 370 kOhm in eight folded
* segments in an avdd well, because rhigh's -2300 ppm/K left the filter weakest hot and start-up slowest cold.
* the capacitor is large against the wiring that vg3 has to other nets
xrf vg vg3 avdd rppd w=0.5u l=88u b=7
xcf avdd vg3 cap_cmim w=52u l=52u
xm3_1 m3_1 vg3 avdd avdd sg13_hv_pmos w=15.16u l=8u ng=2 as=5.154p ad=5.154p ps=31.68u pd=31.68u
xm3_2 s3 vg3 m3_1 avdd sg13_hv_pmos w=15.16u l=8u ng=2 as=5.154p ad=5.154p ps=31.68u pd=31.68u
xm3c iref vcp s3 avdd sg13_hv_pmos w=11.36u l=1u ng=2 as=3.862p ad=3.862p ps=24.08u pd=24.08u

* buffer bias, 2 uA
xmb_1 mb_1 vg avdd avdd sg13_hv_pmos w=5.5u l=8u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
xmb_2 s4 vg mb_1 avdd sg13_hv_pmos w=5.5u l=8u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u
xmbc ibias vcp s4 avdd sg13_hv_pmos w=4.8u l=1u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u

* amplifier bias, 1 uA
xma_1 ma_1 vg avdd avdd sg13_hv_pmos w=2.75u l=8u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xma_2 s5 vg ma_1 avdd sg13_hv_pmos w=2.75u l=8u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xmac iamp vcp s5 avdd sg13_hv_pmos w=2.4u l=1u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* cascode gate, 1 uA into a wide nmos diode
* weak inversion keeps vcp near one vt, so the 5 uA legs keep 0.8 v across their mirror device at 3.0 v
xmv_1 mv_1 vg avdd avdd sg13_hv_pmos w=2.75u l=8u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xmv_2 vcp vg mv_1 avdd sg13_hv_pmos w=2.75u l=8u ng=1 as=0.935p ad=0.935p ps=6.18u pd=6.18u
xmvd vcp vcp avss avss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u

* holds vg to avdd above the loop bandwidth
xchold avdd vg cap_cmim w=36u l=36u

* hbt sites and core resistors, typed out by bandgap_array.py
xarray va vb avss bandgap_array

.ends
