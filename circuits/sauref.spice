* levels above the leaf cells: bgcore, startup, rangenet, trim and buffer come from their own files

.subckt sauref_chain avdd avss vdl range range12 trim0 trim1 trim2 trim3 trim4 trim5 vamp vg out fb
xbgcore avdd avss vamp vg va vb iref ibias holdb bgcore
xstartup avdd avss vg va vb holdb startup
xtrim avdd avss vdl vg iref trim0 trim1 trim2 trim3 trim4 trim5 trim
xrangenet avdd avss vdl range range12 iref vtap rangenet
xbuffer avdd avss vtap fb out ibias buffer
.ends

.subckt sauref avdd avss vdl range range12 trim0 trim1 trim2 trim3 trim4 trim5 vref
xchain avdd avss vdl range range12 trim0 trim1 trim2 trim3 trim4 trim5 vg vg vref vref sauref_chain
.ends
