Aitenna whole circuit from the enable edge

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

.param tone=500e6 amplitude=2m tonestart=3u tstop=3.2u

vdd vdd 0 {vdd}
venable enable 0 pulse(0 {vdd} 100n 1n 1n 1 2)
renable enable en 1k
vsource emf 0 dc 0 sin(0 {amplitude} {tone} {tonestart})
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

* use KLU, because the extracted core's matrix solves several times faster with it; a noise bench
* keeps the default solver, since KLU breaks .noise
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save pin outp outn rfin xdut.vg_cg xdut.vb_sink xdut.vb_cs xdut.vb_casc xdut.vb_buf xdut.xcore.ncg xdut.xcore.ncs vdd#branch

* settle from the enable edge with a coarse step, then take 20 ps steps through the tone
* With no tmax given, tran steps at most tstop/50 while nostepsizelimit is set and at most tstep once it
* is unset, and resume makes that choice again, so the step is refined where the run stops.
set nostepsizelimit
stop when time > 2.98u
tran 20p 3.2u
delete all
unset nostepsizelimit
resume

* dc levels before the tone
meas tran dc_rfin_v avg v(rfin) from=2.9u to=3u
meas tran dc_vg_cg_v avg v(xdut.vg_cg) from=2.9u to=3u
meas tran dc_vb_sink_v avg v(xdut.vb_sink) from=2.9u to=3u
meas tran dc_vb_cs_v avg v(xdut.vb_cs) from=2.9u to=3u
meas tran dc_vb_casc_v avg v(xdut.vb_casc) from=2.9u to=3u
meas tran dc_vb_buf_v avg v(xdut.vb_buf) from=2.9u to=3u
meas tran dc_ncg_v avg v(xdut.xcore.ncg) from=2.9u to=3u
meas tran dc_ncs_v avg v(xdut.xcore.ncs) from=2.9u to=3u
meas tran dc_outp_v avg v(outp) from=2.9u to=3u
meas tran dc_outn_v avg v(outn) from=2.9u to=3u
meas tran supply_a avg i(vdd) from=2.9u to=3u
let supply_ma = -1000 * supply_a
echo "supply_ma = $&supply_ma"

* tone for the gain
let vdiff = v(outp) - v(outn)
wrdata tone.dat v(pin) vdiff
.endc
.end
