Aitenna start-up from the enable edge and from a supply ramp

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

* enable edge at 1 us with the supply already up
vdda vdda 0 {vdd}
venable enable 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
renable enable ena 1k
vsourcea emfa 0 dc 0
xsourcea emfa pina rfina 0 aitenna_source
xduta rfina outpa outna ena vdda 0 aitenna
xloadpa outpa vdda 0 aitenna_mixer_input
xloadna outna vdda 0 aitenna_mixer_input

* supply ramp over the first microsecond with the enable tied high
vddb vddb 0 dc {vdd} pwl(0 0 1u {vdd})
renb vddb enb 1k
vsourceb emfb 0 dc 0
xsourceb emfb pinb rfinb 0 aitenna_source
xdutb rfinb outpb outnb enb vddb 0 aitenna
xloadpb outpb vddb 0 aitenna_mixer_input
xloadnb outnb vddb 0 aitenna_mixer_input

* use Gear integration, because the trapezoidal rule rings point to point on the supply current
.option method=gear

* the forced operating point must be the running one, never the zero-current state
.nodeset v(xduta.vg_cg)=1.3 v(xduta.vb_sink)=1.05 v(xduta.vb_cs)=0.72 v(xduta.vb_casc)=1.15 v(xduta.vb_buf)=1.15

* use KLU, because the extracted core's matrix solves several times faster with it; a noise bench
* keeps the default solver, since KLU breaks .noise
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save vdda#branch vddb#branch

* enabled current at the forced operating point
op
let i_on = -i(vdda)
wrdata on.dat i_on
let on_current_ma = 1000 * i_on
echo "on_current_ma = $&on_current_ma"

* step at most 10 ns until 7 us, 1 us past the 5 us limit after the events, then relax it for the final value
* With no tmax given, tran steps at most tstep until nostepsizelimit is set and at most tstop/50 after,
* and resume makes that choice again, so the step is relaxed where the run stops.
stop when time > 7u
tran 10n 16u
delete all
set nostepsizelimit
resume
let i_supply = -i(vdda)
wrdata enable.dat i_supply
let i_supply = -i(vddb)
wrdata supply.dat i_supply
.endc
.end
