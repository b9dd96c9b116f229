Aitenna drawn bias against its schematic leaf

* both copies from the enable edge, each on its own supply, outputs open as the gates they drive
vdd_drawn vdd_drawn 0 {vdd}
vdd_leaf vdd_leaf 0 {vdd}
venable enable 0 pulse(0 {vdd} 100n 1n 1n 1 2)
renable_drawn enable en_drawn 1k
renable_leaf enable en_leaf 1k
xdrawn en_drawn d_vg_cg d_vb_sink d_vb_cs d_vb_casc d_vb_buf vdd_drawn 0 aitenna_biasgen
xleaf en_leaf l_vg_cg l_vb_sink l_vb_cs l_vb_casc l_vb_buf vdd_leaf 0 aitenna_bias

.option klu

.control
set num_threads=1
save vdd_drawn#branch vdd_leaf#branch d_vg_cg d_vb_sink d_vb_cs d_vb_casc d_vb_buf l_vg_cg l_vb_sink l_vb_cs l_vb_casc l_vb_buf
tran 2n 6u 0 20n

* supply current of each copy, settled
meas tran drawn_a avg i(vdd_drawn) from=5u to=6u
meas tran leaf_a avg i(vdd_leaf) from=5u to=6u
let bias_ua = -1e6 * drawn_a
let leaf_ua = -1e6 * leaf_a
let current_error_pct = 100 * (drawn_a / leaf_a - 1)
echo "bias_ua = $&bias_ua"
echo "leaf_ua = $&leaf_ua"
echo "current_error_pct = $&current_error_pct"

* each output of the drawn bias against the leaf
foreach port vg_cg vb_sink vb_cs vb_casc vb_buf
  meas tran d_$port avg d_$port from=5u to=6u
  meas tran l_$port avg l_$port from=5u to=6u
end
let error_vg_cg_mv = 1000 * (d_vg_cg - l_vg_cg)
let error_vb_sink_mv = 1000 * (d_vb_sink - l_vb_sink)
let error_vb_cs_mv = 1000 * (d_vb_cs - l_vb_cs)
let error_vb_casc_mv = 1000 * (d_vb_casc - l_vb_casc)
let error_vb_buf_mv = 1000 * (d_vb_buf - l_vb_buf)
echo "error_vg_cg_mv = $&error_vg_cg_mv"
echo "error_vb_sink_mv = $&error_vb_sink_mv"
echo "error_vb_cs_mv = $&error_vb_cs_mv"
echo "error_vb_casc_mv = $&error_vb_casc_mv"
echo "error_vb_buf_mv = $&error_vb_buf_mv"
.endc
.end
