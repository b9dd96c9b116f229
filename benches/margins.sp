Aitenna saturation margins at the enabled operating point

.include benches/leaves.spice
.include benches/source.spice
.include benches/mixer.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsource emf 0 dc 0
xsource emf pin rfin 0 aitenna_source
xdut rfin rfin outp outn en vdd 0 aitenna_leaves
xloadp outp vdd 0 aitenna_mixer_input
xloadn outn vdd 0 aitenna_mixer_input

* the constant-gm core also has a zero-current solution, so the operating point is forced to the running one
.nodeset v(xdut.vg_cg)=1.3 v(xdut.vb_sink)=1.05 v(xdut.vb_cs)=0.72 v(xdut.vb_casc)=1.15 v(xdut.vb_buf)=0.7

* tight tolerances, because the loose default leaves the device currents 0.5 % off their terminal values
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set num_threads=1
set numdgt=12

* units of each group
set cg_units = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 )
set sink_cg_units = ( xm9 xm10 xm11 xm12 xm13 xm14 )
set cs_units = ( xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm13 xm14 xm15 xm16 xm17 xm18 xm19 xm20 xm21 xm22 xm23 xm24 xm25 xm26 xm27 xm28 xm29 xm30 xm31 xm32 xm33 xm34 )
set casc_units = ( xm35 xm36 xm37 xm38 xm39 xm40 xm41 xm42 xm43 xm44 xm45 xm46 xm47 xm48 xm49 xm50 xm51 )
set buffers = ( xbufp xbufn )
set buffer_follower = xm1
set buffer_sink_units = ( xm2 xm3 xm4 xm5 )
set replica_feed_units = ( xmpg )
set squarer_pair = ( xmsqp xmsqn )
set squarer_reference = ( xmsqk xmsqi )

op

* stop if the bias is off
let supply_ma = -1000 * i(vdd)
echo "supply_ma = $&supply_ma"
if supply_ma < 1
  echo "bias off at the operating point (supply under 1 mA), no margins taken"
  quit 1
end
let headroom_cg_v = v(vdd) - v(xdut.vg_cg)

* A stale list would read another group's devices, so every unit is checked against the gate and drain
* nets of its group (vgs - vbs and vds - vbs with the body at vss, within the few mV of the model's series
* resistance). A name that finds no device leaves the 1e9 placeholder. Two groups that share a node must
* carry the same current within 0.5 %, so a unit missing from a list stops the run as well.

* CG units
let gate_net = 1e9
let drain_net = 1e9
let gate_net = v(xdut.vg_cg)
let drain_net = v(xdut.ncg)
let margin_cg_v = 10
let current_cg = 0
let units_cg = 0
foreach unit $cg_units
  set device = @m.xdut.xcg.{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xcg.$unit"
    quit 1
  end
  let gate = {$device}[vgs] - {$device}[vbs]
  let drain = vds - {$device}[vbs]
  if abs(gate - gate_net) > 0.01 | abs(drain - drain_net) > 0.01
    echo "xcg.$unit is not a CG unit"
    quit 1
  end
  let current_cg = current_cg + abs({$device}[id])
  let units_cg = units_cg + 1
  let margin = vds - {$device}[vdsat]
  if margin < margin_cg_v
    let margin_cg_v = margin
  end
end

* CG sink
let gate_net = 1e9
let drain_net = 1e9
let gate_net = v(xdut.vb_sink)
let drain_net = v(rfin)
let margin_sink_cg_v = 10
let current_sink_cg = 0
foreach unit $sink_cg_units
  set device = @m.xdut.xcg.{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xcg.$unit"
    quit 1
  end
  let gate = {$device}[vgs] - {$device}[vbs]
  let drain = vds - {$device}[vbs]
  if abs(gate - gate_net) > 0.01 | abs(drain - drain_net) > 0.01
    echo "xcg.$unit is not a CG sink unit"
    quit 1
  end
  let current_sink_cg = current_sink_cg + abs({$device}[id])
  let margin = vds - {$device}[vdsat]
  if margin < margin_sink_cg_v
    let margin_sink_cg_v = margin
  end
end
if abs(current_cg - current_sink_cg) > 0.005 * current_sink_cg
  echo "the CG units and the CG sink units listed carry different currents, a list is incomplete"
  quit 1
end

* CS units
let gate_net = 1e9
let drain_net = 1e9
let gate_net = v(xdut.gcs)
let drain_net = v(xdut.xcs.nx)
let margin_cs_v = 10
let current_cs = 0
let units_cs = 0
foreach unit $cs_units
  set device = @m.xdut.xcs.{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xcs.$unit"
    quit 1
  end
  let gate = {$device}[vgs] - {$device}[vbs]
  let drain = vds - {$device}[vbs]
  if abs(gate - gate_net) > 0.01 | abs(drain - drain_net) > 0.01
    echo "xcs.$unit is not a CS unit"
    quit 1
  end
  let current_cs = current_cs + abs({$device}[id])
  let units_cs = units_cs + 1
  let margin = vds - {$device}[vdsat]
  if margin < margin_cs_v
    let margin_cs_v = margin
  end
end

* cascode units
let gate_net = 1e9
let drain_net = 1e9
let gate_net = v(xdut.vb_casc)
let drain_net = v(xdut.ncs)
let margin_casc_v = 10
let current_casc = 0
foreach unit $casc_units
  set device = @m.xdut.xcs.{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xcs.$unit"
    quit 1
  end
  let gate = {$device}[vgs] - {$device}[vbs]
  let drain = vds - {$device}[vbs]
  if abs(gate - gate_net) > 0.01 | abs(drain - drain_net) > 0.01
    echo "xcs.$unit is not a cascode unit"
    quit 1
  end
  let current_casc = current_casc + abs({$device}[id])
  let margin = vds - {$device}[vdsat]
  if margin < margin_casc_v
    let margin_casc_v = margin
  end
end
if abs(current_cs - current_casc) > 0.005 * current_casc
  echo "the CS units and the cascode units listed carry different currents, a list is incomplete"
  quit 1
end

* buffer sinks, told from the follower by their gate and balanced against its current
let gate_net = 1e9
let gate_net = v(xdut.vb_buf)
let margin_buffer_sink_v = 10
foreach buffer $buffers
  set device = @m.xdut.{$buffer}.{$buffer_follower}.msky130_fd_pr__nfet_01v8_lvt
  let current_follower = 1e9
  let current_follower = abs({$device}[id])
  if current_follower > 1e8
    echo "no device {$buffer}.$buffer_follower"
    quit 1
  end
  let current_sink = 0
  foreach unit $buffer_sink_units
    set device = @m.xdut.{$buffer}.{$unit}.msky130_fd_pr__nfet_01v8_lvt
    let vds = 1e9
    let vds = {$device}[vds]
    if vds > 1e8
      echo "no device {$buffer}.$unit"
      quit 1
    end
    let gate = {$device}[vgs] - {$device}[vbs]
    if abs(gate - gate_net) > 0.01
      echo "{$buffer}.$unit is not a buffer sink unit"
      quit 1
    end
    let current_sink = current_sink + abs({$device}[id])
    let margin = vds - {$device}[vdsat]
    if margin < margin_buffer_sink_v
      let margin_buffer_sink_v = margin
    end
  end
  if abs(current_follower - current_sink) > 0.005 * current_follower
    echo "the follower and the sink units listed in $buffer carry different currents, a list is incomplete"
    quit 1
  end
end

* CG replica feed, told by its drain, a PMOS with its body at vdd whose vds and vbs read as source minus terminal
let drain_net = 1e9
let drain_net = v(xdut.xbias.ncg)
let margin_replica_feed_v = 10
foreach unit $replica_feed_units
  set device = @m.xdut.xbias.{$unit}.msky130_fd_pr__pfet_01v8
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xbias.$unit"
    quit 1
  end
  let drain = v(vdd) + {$device}[vbs] - vds
  if abs(drain - drain_net) > 0.01
    echo "xbias.$unit is not the CG replica feed"
    quit 1
  end
  let margin = abs(vds) - abs({$device}[vdsat])
  if margin < margin_replica_feed_v
    let margin_replica_feed_v = margin
  end
end

* squarer pair, PMOS with the body at vdd, both drains on ncs
let drain_net = 1e9
let drain_net = v(xdut.ncs)
let margin_squarer_v = 10
foreach unit $squarer_pair
  set device = @m.xdut.xsq.{$unit}.msky130_fd_pr__pfet_01v8
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xsq.$unit"
    quit 1
  end
  let drain = v(vdd) + {$device}[vbs] - vds
  if abs(drain - drain_net) > 0.01
    echo "xsq.$unit is not a squarer device"
    quit 1
  end
  let margin = abs(vds) - abs({$device}[vdsat])
  if margin < margin_squarer_v
    let margin_squarer_v = margin
  end
end

* squarer reference and its cascode, which share one current
let current_squarer = 1e9
foreach unit $squarer_reference
  set device = @m.xdut.xsq.{$unit}.msky130_fd_pr__nfet_01v8_lvt
  let vds = 1e9
  let vds = {$device}[vds]
  if vds > 1e8
    echo "no device xsq.$unit"
    quit 1
  end
  let current = abs({$device}[id])
  if current_squarer < 1e8
    if abs(current - current_squarer) > 0.005 * current_squarer
      echo "xsq.$unit does not carry the squarer reference current"
      quit 1
    end
  end
  let current_squarer = current
  let margin = vds - {$device}[vdsat]
  if margin < margin_squarer_v
    let margin_squarer_v = margin
  end
end

* mixer-input switches
let switch_overdrive_v = 10
foreach load xloadp xloadn
  set device = @m.{$load}.xswitch.msky130_fd_pr__nfet_01v8
  let overdrive = 1e9
  let overdrive = {$device}[vgs] - {$device}[vth]
  if overdrive > 1e8
    echo "no device {$load}.xswitch"
    quit 1
  end
  if overdrive < switch_overdrive_v
    let switch_overdrive_v = overdrive
  end
end

* current per CG and per CS unit, which the two stages share so that they track over the corners
let cg_unit_ua = 1e6 * current_cg / units_cg
let cs_unit_ua = 1e6 * current_cs / units_cs
let unit_current_ratio = cs_unit_ua / cg_unit_ua

* figures, once every check has passed
echo "cg_unit_ua = $&cg_unit_ua"
echo "cs_unit_ua = $&cs_unit_ua"
echo "unit_current_ratio = $&unit_current_ratio"
echo "headroom_cg_v = $&headroom_cg_v"
echo "margin_sink_cg_v = $&margin_sink_cg_v"
echo "margin_buffer_sink_v = $&margin_buffer_sink_v"
echo "margin_cs_v = $&margin_cs_v"
echo "margin_casc_v = $&margin_casc_v"
echo "margin_cg_v = $&margin_cg_v"
echo "margin_replica_feed_v = $&margin_replica_feed_v"
echo "margin_squarer_v = $&margin_squarer_v"
echo "switch_overdrive_v = $&switch_overdrive_v"
.endc
.end
