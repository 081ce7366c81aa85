.subckt rangeshift avdd avss vdl in on off

* input inverter on vdl, minimum lv sizes for two gates
xmninv inb in avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpinv inb in vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifting latch
* pull-downs carry about 8x the flip current with vdl at 1.08 V on slow nmos, long-l pmos keep the pull-ups weak
xmnoff off in avss avss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnon on inb avss avss sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpoff off on avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpon on off avdd avdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-up bias toward off
* with vdl absent both pull-downs are off and the capacitors couple off up and on down. the latch resolves before avdd reaches about 0.1 V, where the coupling current still outweighs the device currents, so they set the state on 1 ms and 10 ms ramps too. without them the range latch came up on 0.9 V at sf and -40 C.
* xmnhold conducts whenever off is high. in the off state on is already low, so it draws no static current, but on every flip it opposes xmpon until xmnoff has pulled off below its threshold.
xmnhold on off avss avss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcupoff avdd off cap_cmim w=6u l=6u
xcupon avss on cap_cmim w=6u l=6u

* wire load estimates, metal1 at 0.09 fF/um over the routed length
cwin in avss 4.5f
cwinb inb avss 1f
.ends rangeshift

.subckt rangenet avdd avss vdl range range12 iref vtap

* divider string of project unit resistors, 0.6 V tap at s10 and 0.9 V tap at s15 (10 and 15 of 20 units)
xr1 s1 avss avss rppd w=2u l=92u
xr2 s2 s1 avss rppd w=2u l=92u
xr3 s3 s2 avss rppd w=2u l=92u
xr4 s4 s3 avss rppd w=2u l=92u
xr5 s5 s4 avss rppd w=2u l=92u
xr6 s6 s5 avss rppd w=2u l=92u
xr7 s7 s6 avss rppd w=2u l=92u
xr8 s8 s7 avss rppd w=2u l=92u
xr9 s9 s8 avss rppd w=2u l=92u
xr10 s10 s9 avss rppd w=2u l=92u
xr11 s11 s10 avss rppd w=2u l=92u
xr12 s12 s11 avss rppd w=2u l=92u
xr13 s13 s12 avss rppd w=2u l=92u
xr14 s14 s13 avss rppd w=2u l=92u
xr15 s15 s14 avss rppd w=2u l=92u
xr16 s16 s15 avss rppd w=2u l=92u
xr17 s17 s16 avss rppd w=2u l=92u
xr18 s18 s17 avss rppd w=2u l=92u
xr19 s19 s18 avss rppd w=2u l=92u
xr20 iref s19 avss rppd w=2u l=92u

* one latch for each range pin, both powering up low
xshift avdd avss vdl range selhi sello rangeshift
xshift12 avdd avss vdl range12 seltop selbase rangeshift

* tap selection in two steps, range between the 0.6 V and 0.9 V taps, then range12 between that and the top
* nmos switches of least size, because an on switch holds its gate at avdd and a pmos switch its well, and both
* couple the supply into the tap. the gate keeps 0.75 V of overdrive at 1.26 V, 3.0 V and -40 C, and the buffer's
* input draws no current, so the on resistance only has to charge vtap
xmnglo s10 sello vsel avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnghi s15 selhi vsel avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmngbase vsel selbase vtap avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmngtop iref seltop vtap avss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* supply filter at the string top, ahead of the switches
* the top keeps its voltage on every range, so a range change recharges only vtap and the buffer input.
* every tap sees the same single pole, 20 units times 5.6 pF. capacitors on the lower taps as well
* gained under 0.5 dB and slowed the start-up, because the string current charges each of them
xcftop avss iref cap_cmim w=61u l=61u

* wire load estimates, metal1 at 0.09 fF/um over the routed length
* vtap runs 100 um to the buffer, the select lines reach their latch and one switch gate, string joints are
* 10 um jumpers, and iref runs 30 um more to its capacitor
cwvtap vtap avss 9f
cwvsel vsel avss 2f
cwiref iref avss 7.7f
cwsello sello avss 3f
cwselhi selhi avss 3f
cwselbase selbase avss 3f
cwseltop seltop avss 3f
cws1 s1 avss 1f
cws2 s2 avss 1f
cws3 s3 avss 1f
cws4 s4 avss 1f
cws5 s5 avss 1f
cws6 s6 avss 1f
cws7 s7 avss 1f
cws8 s8 avss 1f
cws9 s9 avss 1f
cws10 s10 avss 1f
cws11 s11 avss 1f
cws12 s12 avss 1f
cws13 s13 avss 1f
cws14 s14 avss 1f
cws15 s15 avss 1f
cws16 s16 avss 1f
cws17 s17 avss 1f
cws18 s18 avss 1f
cws19 s19 avss 1f

.ends rangenet
