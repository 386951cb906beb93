Amplitude against electrode voltage, code 15 of the 120 uA range, and the 240 uA range into 5 kOhm
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice

* SUPPLIES
VDD VDD 0 {vdd}
VDDS VDDS 0 {vdd}
VDD18 VDD18 0 {vlogic}
VREF VREF 0 {vdd/2}

* BIAS
IBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 1g
XBIAS VDD 0 IBIAS BIAS_ON BIAS_ON_B CAL_ON CAL_ON_B IREF IBN_DAC IBP_MIR IB_INT IB_CMP bias
RINT IB_INT 0 1meg
RCMP IB_CMP 0 1meg

* CONTROLS
VBIAS_ON BIAS_ON_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RBIAS_ON BIAS_ON_DRV BIAS_ON 1k
VBIAS_ON_B BIAS_ON_B_DRV 0 dc 0
RBIAS_ON_B BIAS_ON_B_DRV BIAS_ON_B 1k
VCAL_ON CAL_ON_DRV 0 dc 0
RCAL_ON CAL_ON_DRV CAL_ON 1k
VCAL_ON_B CAL_ON_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RCAL_ON_B CAL_ON_B_DRV CAL_ON_B 1k
VSEL_A0 SEL_A0_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_A0 SEL_A0_DRV SEL_A0 1k
VSEL_A1 SEL_A1_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_A1 SEL_A1_DRV SEL_A1 1k
VSEL_A2 SEL_A2_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_A2 SEL_A2_DRV SEL_A2 1k
VSEL_A3 SEL_A3_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_A3 SEL_A3_DRV SEL_A3 1k
VSEL_B0 SEL_B0_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_B0 SEL_B0_DRV SEL_B0 1k
VSEL_B1 SEL_B1_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_B1 SEL_B1_DRV SEL_B1 1k
VSEL_B2 SEL_B2_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_B2 SEL_B2_DRV SEL_B2 1k
VSEL_B3 SEL_B3_DRV 0 dc {vlogic} pwl(0 0 10n {vlogic})
RSEL_B3 SEL_B3_DRV SEL_B3 1k
VSEL_C0 SEL_C0_DRV 0 dc 0
RSEL_C0 SEL_C0_DRV SEL_C0 1k
VSEL_C1 SEL_C1_DRV 0 dc 0
RSEL_C1 SEL_C1_DRV SEL_C1 1k
VSEL_C2 SEL_C2_DRV 0 dc 0
RSEL_C2 SEL_C2_DRV SEL_C2 1k
VSEL_C3 SEL_C3_DRV 0 dc 0
RSEL_C3 SEL_C3_DRV SEL_C3 1k
VS_CATH S_CATH_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RS_CATH S_CATH_DRV S_CATH 1k
VS_CATH_B S_CATH_B_DRV 0 dc 0
RS_CATH_B S_CATH_B_DRV S_CATH_B 1k
VS_CAL S_CAL_DRV 0 dc 0
RS_CAL S_CAL_DRV S_CAL 1k
VS_CAL_B S_CAL_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RS_CAL_B S_CAL_B_DRV S_CAL_B 1k
VF_ON F_ON_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RF_ON F_ON_DRV F_ON 1k
VF_ON_B F_ON_B_DRV 0 dc 0
RF_ON_B F_ON_B_DRV F_ON_B 1k
VM_ON M_ON_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RM_ON M_ON_DRV M_ON 1k
VM_ON_B M_ON_B_DRV 0 dc 0
RM_ON_B M_ON_B_DRV M_ON_B 1k
VANOD ANOD_DRV 0 dc 0
RANOD ANOD_DRV ANOD 1k
VANOD_B ANOD_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RANOD_B ANOD_B_DRV ANOD_B 1k
VM_CAL M_CAL_DRV 0 dc 0
RM_CAL M_CAL_DRV M_CAL 1k
VM_CAL_B M_CAL_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RM_CAL_B M_CAL_B_DRV M_CAL_B 1k
VT0 T0_DRV 0 dc 0
RT0 T0_DRV T0 1k
VT0_B T0_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RT0_B T0_B_DRV T0_B 1k
VT1 T1_DRV 0 dc 0
RT1 T1_DRV T1 1k
VT1_B T1_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RT1_B T1_B_DRV T1_B 1k
VT2 T2_DRV 0 dc 0
RT2 T2_DRV T2 1k
VT2_B T2_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RT2_B T2_B_DRV T2_B 1k
VT3 T3_DRV 0 dc 0
RT3 T3_DRV T3 1k
VT3_B T3_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RT3_B T3_B_DRV T3_B 1k
VT4 T4_DRV 0 dc 0
RT4 T4_DRV T4 1k
VT4_B T4_B_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RT4_B T4_B_DRV T4_B 1k
VT5 T5_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RT5 T5_DRV T5 1k
VT5_B T5_B_DRV 0 dc 0
RT5_B T5_B_DRV T5_B 1k
VHALF HALF_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RHALF HALF_DRV HALF 1k
VHALF_B HALF_B_DRV 0 dc 0
RHALF_B HALF_B_DRV HALF_B 1k

* CHANNEL CORE
XDAC VDD VDD18 0 IREF IBN_DAC SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_C0 SEL_C1 SEL_C2 SEL_C3 S_CATH S_CATH_B S_CAL S_CAL_B F_ON F_ON_B ELEC CALN DUMP FEED VGN sink_dac
XMIR VDDS 0 FEED IBP_MIR M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN DUMP BIAS_ON source_mirror
XDUMP VDDS 0 VREF IBP_MIR DUMP dump_buffer

* Starting points for the bias tree, the gate-line loop and the feed path. Each cascoded
* diode fed from a current source (IBIAS in the bias, FEED in the mirror) otherwise sends
* every operating point to gmin stepping, at about 10 s each. A renamed bias net only
* draws a warning and slows the run down.
.nodeset v(xbias.pb)={vdd-1.3} v(xbias.pc)={vdd-2.38} v(xbias.nb)=0.99
.nodeset v(IREF)=1.45 v(VGN)=0.95
.nodeset v(FEED)={vdd-1.2} v(xdac.F_OUT)={vdd-1.21}

* Newton needs more than the default 100 iterations here, and each fallback to gmin
* stepping costs about 2 s an operating point.
.option itl1=500 itl2=500

* LOADS
* RLOAD is a short while ELEC is forced, and 5 kOhm to VREF for the 240 uA range. The DC
* sweeps set VELEC's dc value. Its pwl is the compliance ramp: VREF for 0.1 ms, down to 0 V,
* then up to VDD at VDD/2 per ms.
RLOAD ELEC ELEC_FORCE 1m
VELEC ELEC_FORCE 0 dc {vdd/2} pwl(0 {vdd/2} 0.1m {vdd/2} 0.6m 0 2.6m {vdd})
VCALN CALN 0 {vdd/2}

.control
set num_threads=1
op
let vdd_now = v(vdd)
let vlogic_now = v(vdd18)
set vdd_value = "$&vdd_now"
set vlogic_value = "$&vlogic_now"
setplot new
set keep = $curplot
let vd = $vdd_value
let vl = $vlogic_value
let low = 0.9
let high = vd - 0.9
let step = (high - low) / 16
set low_value = "$&low"
set high_value = "$&high"
set step_value = "$&step"
let change = vector(2)
let drop = vector(2)
let elec_240 = vector(2)
let vref_240 = vector(2)
let load_240 = vector(2)
let ok = 1

* SINK PHASE, 120 UA
dc velec $low_value $high_value $step_value
set last = $curplot
setplot $keep
let current = -{$last}.velec#branch
let change[0] = 100 * (maximum(current) - minimum(current)) / mean(current)
let sink_120 = current
if length(current) < 17
  let ok = 0
end
if minimum(current) < 100e-6
  let ok = 0
end
destroy $last

* SOURCE PHASE, 120 UA
alter vs_cath dc = 0
alter vs_cath_b dc = vd
alter vanod dc = vd
alter vanod_b dc = 0
dc velec $low_value $high_value $step_value
set last = $curplot
setplot $keep
let current = {$last}.velec#branch
let change[1] = 100 * (maximum(current) - minimum(current)) / mean(current)
let source_120 = current
if length(current) < 17
  let ok = 0
end
if minimum(current) < 100e-6
  let ok = 0
end
destroy $last

* 240 UA RANGE
alter vsel_c0 dc = vl
alter vsel_c1 dc = vl
alter vsel_c2 dc = vl
alter vsel_c3 dc = vl
let phase = 0
foreach switch s_cath anod
  if phase = 0
    alter vanod dc = 0
    alter vanod_b dc = vd
    alter vs_cath dc = vd
    alter vs_cath_b dc = 0
  else
    alter vs_cath dc = 0
    alter vs_cath_b dc = vd
    alter vanod dc = vd
    alter vanod_b dc = 0
  end
  alter rload 1m
  op
  set last = $curplot
  setplot $keep
  let at_vref = abs({$last}.velec#branch)
  destroy $last
  alter rload 5k
  op
  set last = $curplot
  setplot $keep
  let into_load = abs({$last}.velec#branch)
  let elec_240[phase] = {$last}.v(elec)
  destroy $last
  let drop[phase] = 100 * (1 - into_load / at_vref)
  let vref_240[phase] = at_vref
  let load_240[phase] = into_load
  if at_vref < 200e-6
    let ok = 0
  end
  let phase = phase + 1
end

* FIGURES
if ok > 0
  let amplitude_change = maximum(change)
  let drop_240 = maximum(drop)
  echo "amplitude_change_pct = $&amplitude_change"
  echo "drop_240_pct = $&drop_240"
else
  echo "amplitude_change_pct = failed"
  echo "drop_240_pct = failed"
end

* COMPLIANCE RAMPS
* Each ramp runs after the figures, so it cannot move them. In a transient the phase
* switches follow their pwl, so the two that start with one get theirs rewritten for each
* phase. The rising part of each ramp (0.6 to 2.6 ms) is kept at 20 us steps.
alter rload 1m
let curve_ok = 1
foreach span 120 240
  let level = 0
  if $span = 240
    let level = vl
  end
  alter vsel_c0 dc = level
  alter vsel_c1 dc = level
  alter vsel_c2 dc = level
  alter vsel_c3 dc = level
  foreach side 0 1
    if $side = 0
      set phase_name = sink
      alter vanod dc = 0
      alter vanod_b dc = vd
      alter @vanod_b[pwl] = [ 0 0 1e-8 $vdd_value ]
      alter vs_cath dc = vd
      alter vs_cath_b dc = 0
      alter @vs_cath[pwl] = [ 0 0 1e-8 $vdd_value ]
      let sign = -1
    else
      set phase_name = source
      alter vs_cath dc = 0
      alter vs_cath_b dc = vd
      alter @vs_cath[pwl] = [ 0 0 1e-8 0 ]
      alter vanod dc = vd
      alter vanod_b dc = 0
      alter @vanod_b[pwl] = [ 0 0 1e-8 0 ]
      let sign = 1
    end
    tran 20u 2.6m 0 2u
    set last = $curplot
    linearize
    set ramp = $curplot
    setplot $keep
    let ramp_points = length({$ramp}.time)
    if ramp_points = 131
      let {$phase_name}_{$span}_ramp = sign * {$ramp}.velec#branch[30,130]
      let elec_ramp = {$ramp}.v(elec)[30,130]
    else
      let curve_ok = 0
    end
    destroy $ramp
    destroy $last
  end
end

* TABLES
* Each ramp must agree with the DC points at VREF (index 50 of the ramp, 8 of the sweep),
* which shows that it is slow enough.
if ok > 0 & curve_ok > 0 & length(sink_120) = 17 & length(source_120) = 17
  let agree = vector(4)
  let agree[0] = sink_120_ramp[50] / sink_120[8] - 1
  let agree[1] = source_120_ramp[50] / source_120[8] - 1
  let agree[2] = sink_240_ramp[50] / vref_240[0] - 1
  let agree[3] = source_240_ramp[50] / vref_240[1] - 1
  if maximum(abs(agree)) < 5e-4
    set wr_singlescale
    set wr_vecnames
    let elec_120 = low + step * vector(17)
    setscale elec_120
    wrdata headroom_120.txt sink_120 source_120
    let phase_240 = vector(2)
    setscale phase_240
    wrdata headroom_240.txt elec_240 vref_240 load_240
    setscale elec_ramp
    wrdata compliance.txt sink_120_ramp source_120_ramp sink_240_ramp source_240_ramp
  else
    echo "compliance ramp off the DC points by $&agree, no tables written"
  end
else
  echo "a sweep or ramp failed, no tables written"
end
.endc

.end
