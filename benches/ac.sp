Aitenna small-signal gain and input match

.include spice/aitenna.spice
.include benches/source.spice
.include benches/mixer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource emf 0 dc 0 ac 1
xsource emf pin rfin 0 aitenna_source
xdut rfin outp outn en vdd 0 aitenna
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

* use KLU, because the extracted core's matrix solves several times faster with it; a noise bench
* keeps the default solver, since KLU breaks .noise
.option klu

.control
set num_threads=1
save pin emf rfin outp outn xdut.xcore.gcs xdut.xcore.ncg xdut.xcore.ncs
ac dec 40 100e6 2e9

* gain from the pin and match at the source
let gain = db((v(outp) - v(outn)) / v(pin))
let s11 = db(2 * v(pin) / v(emf) - 1)
let balance = db(v(outp) / v(outn))
meas ac gain_min_db min gain from=150e6 to=1e9
meas ac gain_max_db max gain from=150e6 to=1e9
meas ac s11_max_db max s11 from=150e6 to=1e9
meas ac gain_500_db find gain at=500e6
meas ac balance_150_db find balance at=150e6
meas ac balance_500_db find balance at=500e6
meas ac balance_900_db find balance at=900e6
let balance_abs = abs(balance)
meas ac balance_worst_db max balance_abs from=150e6 to=1e9

* phase balance: the angle of outp against -outn, signed at 900 MHz and its largest size in the band
let phase = 180 / pi * ph(-v(outp) / v(outn))
let phase_abs = abs(phase)
meas ac phase_900_deg find phase at=900e6
meas ac phase_worst_deg max phase_abs from=150e6 to=1e9

* coupling divider to the CS gate and the two path gains from rfin
let divider = db(v(xdut.xcore.gcs) / v(rfin))
let path_cg = db(v(xdut.xcore.ncg) / v(rfin))
let path_cs = db(v(xdut.xcore.ncs) / v(rfin))
meas ac gcs_rfin_500_db find divider at=500e6
meas ac path_cg_500_db find path_cg at=500e6
meas ac path_cs_500_db find path_cs at=500e6

* resistance seen at the pin, where S11 is set by Rin
let zpin = 50 * v(pin) / (v(emf) - v(pin))
let rpin = real(zpin)
meas ac rin_150_ohm find rpin at=150e6
meas ac rin_1g_ohm find rpin at=1e9

* curves for the datasheet
set wr_singlescale
set wr_vecnames
let gain_db = gain
let s11_db = s11
wrdata ac.dat gain_db s11_db
.endc
.end
