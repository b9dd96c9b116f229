Aitenna whole circuit from the enable edge

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

.param tone=500e6 amplitude=2m tonestart=3u tstop=3.2u

vdd vdd 0 {vdd}
* the dc value gives the operating point with the LNA on, the pulse starts the transient with it off
venable enable 0 dc {vdd} pulse(0 {vdd} 100n 1n 1n 1 2)
renable enable en 1k
vsource emf 0 dc 0 sin(0 {amplitude} {tone} {tonestart})
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* headroom at the enabled operating point
op
let headroom_cg_v = v(vdd) - v(xdut.vg_cg)
let margin_sink_cg_v = 1
let margin_buf_v = 1
foreach unit xm5 xm6 xm7 xm8 xm9
  let margin = @m.xdut.xcg.{$unit}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcg.{$unit}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  if margin < margin_sink_cg_v
    let margin_sink_cg_v = margin
  end
end
foreach buffer xbufp xbufn
  foreach unit xm2 xm3 xm4 xm5
    let margin = @m.xdut.{$buffer}.{$unit}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$buffer}.{$unit}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if margin < margin_buf_v
      let margin_buf_v = margin
    end
  end
end
let margin_cs_v = @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_casc_v = @m.xdut.xcs.xm16.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcs.xm16.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin_cg_v = @m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let overdrive_p = @m.xloadp.xswitch.msky130_fd_pr__nfet_01v8[vgs] - @m.xloadp.xswitch.msky130_fd_pr__nfet_01v8[vth]
let overdrive_n = @m.xloadn.xswitch.msky130_fd_pr__nfet_01v8[vgs] - @m.xloadn.xswitch.msky130_fd_pr__nfet_01v8[vth]
let switch_overdrive_v = overdrive_p
if overdrive_n < overdrive_p
  let switch_overdrive_v = overdrive_n
end
let op_supply_ma = -1000 * i(vdd)
echo "headroom_cg_v = $&headroom_cg_v"
echo "margin_sink_cg_v = $&margin_sink_cg_v"
echo "margin_buf_v = $&margin_buf_v"
echo "margin_cs_v = $&margin_cs_v"
echo "margin_casc_v = $&margin_casc_v"
echo "margin_cg_v = $&margin_cg_v"
echo "switch_overdrive_v = $&switch_overdrive_v"
echo "op_supply_ma = $&op_supply_ma"

* start from the enable edge, tone after the bias has settled
save pin outp outn rfin xdut.vg_cg xdut.vb_sink xdut.vb_cs xdut.vb_casc xdut.vb_buf xdut.ncg xdut.ncs vdd#branch
tran 20p 3.2u 0 20p
meas tran dc_rfin_v avg v(rfin) from=2.9u to=3u
meas tran dc_vg_cg_v avg v(xdut.vg_cg) from=2.9u to=3u
meas tran dc_vb_sink_v avg v(xdut.vb_sink) from=2.9u to=3u
meas tran dc_vb_cs_v avg v(xdut.vb_cs) from=2.9u to=3u
meas tran dc_vb_casc_v avg v(xdut.vb_casc) from=2.9u to=3u
meas tran dc_vb_buf_v avg v(xdut.vb_buf) from=2.9u to=3u
meas tran dc_ncg_v avg v(xdut.ncg) from=2.9u to=3u
meas tran dc_ncs_v avg v(xdut.ncs) from=2.9u to=3u
meas tran dc_outp_v avg v(outp) from=2.9u to=3u
meas tran dc_outn_v avg v(outn) from=2.9u to=3u
meas tran supply_a avg i(vdd) from=2.9u to=3u
let supply_ma = -1000 * supply_a
echo "supply_ma = $&supply_ma"
let vdiff = v(outp) - v(outn)
wrdata tone.dat v(pin) vdiff
.endc
.end
