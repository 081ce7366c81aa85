* behavioural stand-in for sauref in the trim search tests, vref = 0.6 (1 + offset + step code)
.subckt sauref avdd avss vdl range range12 trim0 trim1 trim2 trim3 trim4 trim5 vref offset=-0.0197 step=0.0014
bcode code avss v = (v(trim0) > 0.6 ? 1 : 0) + (v(trim1) > 0.6 ? 2 : 0) + (v(trim2) > 0.6 ? 4 : 0)
+ + (v(trim3) > 0.6 ? 8 : 0) + (v(trim4) > 0.6 ? 16 : 0) - (v(trim5) > 0.6 ? 32 : 0)
bref vref avss v = 0.6*(1 + offset + step*v(code))
.ends
