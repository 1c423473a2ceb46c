op: operating point of the core in the amplify phase
* ----------------------------------------------------------------------------
* op.sp   transconductances and saturation margins
* ----------------------------------------------------------------------------

.param vdd=1.8
.include amplify.inc

xcore   sump   sumn  outp  outn  outp outn vcm iref phi1 phi1b phi2 phi2b vdd vss bg_core

.control
op
let op_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let op_vod_mv = 1000*(v(outp) - v(outn))
print op_cm_mv op_vod_mv
if abs(op_cm_mv) > 10 or abs(op_vod_mv) > 10
  echo "Error: the operating point is more than 10 mV off"
end

* input pair
let gm_in1 = @m.xcore.xota.xmin1.msky130_fd_pr__nfet_01v8[gm]
let gm_in2 = @m.xcore.xota.xmin2.msky130_fd_pr__nfet_01v8[gm]
let gm_in_us = 1e6*min(gm_in1, gm_in2)
let id_in_ua = 1e6*@m.xcore.xota.xmin1.msky130_fd_pr__nfet_01v8[id]

* units of the current sources, gm for each side
let gm_source_us = 7e6*@m.xcore.xota.xmsp1.msky130_fd_pr__pfet_01v8[gm]
let gm_sink_us = 4e6*@m.xcore.xota.xmkp1.msky130_fd_pr__nfet_01v8[gm]

* saturation margins, vds - vdsat, in mV
let margin_source = @m.xcore.xota.xmsp1.msky130_fd_pr__pfet_01v8[vds] - @m.xcore.xota.xmsp1.msky130_fd_pr__pfet_01v8[vdsat]
let margin_sink = @m.xcore.xota.xmkp1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xmkp1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_tail = @m.xcore.xota.xmtl1.msky130_fd_pr__nfet_01v8[vds] - @m.xcore.xota.xmtl1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_source_mv = 1000*margin_source
let margin_sink_mv = 1000*margin_sink
let margin_tail_mv = 1000*margin_tail
print gm_in_us id_in_ua gm_source_us gm_sink_us margin_source_mv margin_sink_mv margin_tail_mv
.endc
