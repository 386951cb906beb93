Trim-leg weights of the source mirror at codes 4 and 15 of the 120 uA range
.include $ROOT/build/xschem/source_mirror.spice

* SUPPLIES
VDDS VDDS 0 {vdd}

* FEED AND CASCODE BIAS
* The feed current stands for the F branch at code 4 (32 uA) and code 15 (120 uA).
IFEED FEED 0 dc 120u
IBP IBP 0 dc 1u

* CONTROLS
VBIAS_ON BIAS_ON 0 {vdd}
VM_ON M_ON 0 {vdd}
VM_ON_B M_ON_B 0 0
VANOD ANOD 0 {vdd}
VANOD_B ANOD_B 0 0
VM_CAL M_CAL 0 0
VM_CAL_B M_CAL_B 0 {vdd}
VT0 T0 0 0
VT0_B T0_B 0 {vdd}
VT1 T1 0 0
VT1_B T1_B 0 {vdd}
VT2 T2 0 0
VT2_B T2_B 0 {vdd}
VT3 T3 0 0
VT3_B T3_B 0 {vdd}
VT4 T4 0 0
VT4_B T4_B 0 {vdd}
VT5 T5 0 0
VT5_B T5_B 0 {vdd}
VHALF HALF 0 0
VHALF_B HALF_B 0 {vdd}

* OUTPUT HELD AT THE REFERENCE
VOUT ELEC 0 {vdd/2}
VCALN CALN 0 {vdd/2}
VDUMP DUMP 0 {vdd/2}

XMIR VDDS 0 FEED IBP M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN DUMP BIAS_ON source_mirror
.nodeset v(FEED)={vdd-1.2}

.control
set num_threads=1
op
let vd = v(vdds)
set vdd_value = "$&vd"
setplot new
set keep = $curplot
let worst = 0
let ok = 1
foreach feed 32e-6 120e-6
  alter ifeed dc = $feed
  op
  set last = $curplot
  setplot $keep
  let base = {$last}.vout#branch
  destroy $last
  if abs(base) < 0.85 * $feed
    let ok = 0
  end
  alter vt5 dc = $vdd_value
  alter vt5_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 8 - 1)
  echo "feed $feed t5: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vt5 dc = 0
  alter vt5_b dc = $vdd_value
  alter vt4 dc = $vdd_value
  alter vt4_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 4 - 1)
  echo "feed $feed t4: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vt4 dc = 0
  alter vt4_b dc = $vdd_value
  alter vt3 dc = $vdd_value
  alter vt3_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 2 - 1)
  echo "feed $feed t3: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vt3 dc = 0
  alter vt3_b dc = $vdd_value
  alter vt2 dc = $vdd_value
  alter vt2_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 1 - 1)
  echo "feed $feed t2: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vt2 dc = 0
  alter vt2_b dc = $vdd_value
  alter vt1 dc = $vdd_value
  alter vt1_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 0.5 - 1)
  echo "feed $feed t1: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vt1 dc = 0
  alter vt1_b dc = $vdd_value
  alter vt0 dc = $vdd_value
  alter vt0_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 0.25 - 1)
  echo "feed $feed t0: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vt0 dc = 0
  alter vt0_b dc = $vdd_value
  alter vhalf dc = $vdd_value
  alter vhalf_b dc = 0
  op
  set last = $curplot
  setplot $keep
  let weight = 100 * ({$last}.vout#branch - base) / $feed
  destroy $last
  let error = 100 * (weight / 0.125 - 1)
  echo "feed $feed half: weight $&weight %, error $&error %"
  if abs(error) > worst
    let worst = abs(error)
  end
  alter vhalf dc = 0
  alter vhalf_b dc = $vdd_value
end
if ok > 0
  echo "leg_weight_error_pct = $&worst"
else
  echo "leg_weight_error_pct = failed"
end
.endc

.end
