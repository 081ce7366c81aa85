sauref buffer headroom, the buffer alone with its input at 1.26 V (1.2 V range at trim code 31), margin of every signal-path device over its saturation voltage and the DC gain
.include ../circuits/sauref.spice

* ibias is the core's share at ss_3v0_m40c (4.92 uA of core current times 5.5/16)
.param bias_current = 1.69u
.param vin = 1.26
vsup avdd 0 {vdd}
ibias avdd bias {bias_current}
vin inp 0 {vin} ac 1
xbuffer avdd 0 inp fb out bias buffer
rload out 0 100k
cload out 0 5p

* the loop is closed at DC through the inductor and open above a fraction of a hertz
lloop out fb 1e9
cloop fb 0 1

* a series stack is judged by its drain unit (_2), because the unit at the source end runs in triode by design
.control
set num_threads=1
op
let tail = 1000*(@n.xbuffer.xmtail.nsg13_hv_pmos[vds] - @n.xbuffer.xmtail.nsg13_hv_pmos[vdss])
let pair_a = 1000*(@n.xbuffer.xmina.nsg13_hv_pmos[vds] - @n.xbuffer.xmina.nsg13_hv_pmos[vdss])
let pair_b = 1000*(@n.xbuffer.xminb.nsg13_hv_pmos[vds] - @n.xbuffer.xminb.nsg13_hv_pmos[vdss])
let sink_a = 1000*(@n.xbuffer.xmfa_2.nsg13_hv_nmos[vds] - @n.xbuffer.xmfa_2.nsg13_hv_nmos[vdss])
let sink_b = 1000*(@n.xbuffer.xmfb_2.nsg13_hv_nmos[vds] - @n.xbuffer.xmfb_2.nsg13_hv_nmos[vdss])
let cascode_na = 1000*(@n.xbuffer.xmcna.nsg13_hv_nmos[vds] - @n.xbuffer.xmcna.nsg13_hv_nmos[vdss])
let cascode_nb = 1000*(@n.xbuffer.xmcnb.nsg13_hv_nmos[vds] - @n.xbuffer.xmcnb.nsg13_hv_nmos[vdss])
let load_a = 1000*(@n.xbuffer.xmla.nsg13_hv_pmos[vds] - @n.xbuffer.xmla.nsg13_hv_pmos[vdss])
let load_b = 1000*(@n.xbuffer.xmlb.nsg13_hv_pmos[vds] - @n.xbuffer.xmlb.nsg13_hv_pmos[vdss])
let cascode_pa = 1000*(@n.xbuffer.xmcpa.nsg13_hv_pmos[vds] - @n.xbuffer.xmcpa.nsg13_hv_pmos[vdss])
let cascode_pb = 1000*(@n.xbuffer.xmcpb.nsg13_hv_pmos[vds] - @n.xbuffer.xmcpb.nsg13_hv_pmos[vdss])
let follower = 1000*(@n.xbuffer.xmfol.nsg13_hv_nmos[vds] - @n.xbuffer.xmfol.nsg13_hv_nmos[vdss])
let follower_sink = 1000*(@n.xbuffer.xmfsk_2.nsg13_hv_nmos[vds] - @n.xbuffer.xmfsk_2.nsg13_hv_nmos[vdss])
let least = min(min(min(tail, min(pair_a, pair_b)), min(min(sink_a, sink_b), min(cascode_na, cascode_nb))), min(min(min(load_a, load_b), min(cascode_pa, cascode_pb)), min(follower, follower_sink)))
let follower_gate = v(xbuffer.g2)
let output = v(out)
echo "output_v = $&output"
echo "follower_gate_v = $&follower_gate"
echo "xmtail_margin_mv = $&tail"
echo "xmina_margin_mv = $&pair_a"
echo "xminb_margin_mv = $&pair_b"
echo "xmfa_margin_mv = $&sink_a"
echo "xmfb_margin_mv = $&sink_b"
echo "xmcna_margin_mv = $&cascode_na"
echo "xmcnb_margin_mv = $&cascode_nb"
echo "xmla_margin_mv = $&load_a"
echo "xmlb_margin_mv = $&load_b"
echo "xmcpa_margin_mv = $&cascode_pa"
echo "xmcpb_margin_mv = $&cascode_pb"
echo "xmfol_margin_mv = $&follower"
echo "xmfsk_margin_mv = $&follower_sink"
echo "least_margin_mv = $&least"

* the AC analysis opens a plot of its own, so the margins are printed before it
ac dec 10 0.01 10
let gain = db(v(out)/v(inp))
let dc_gain = gain[0]
echo "dc_gain_db = $&dc_gain"
.endc
.end
