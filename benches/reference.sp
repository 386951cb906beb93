Loop gain of the DAC gate-line amplifier, code 15 of the 120 uA range, S and F conducting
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
VM_CAL M_CAL_DRV 0 dc {vdd} pwl(0 0 10n {vdd})
RM_CAL M_CAL_DRV M_CAL 1k
VM_CAL_B M_CAL_B_DRV 0 dc 0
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
RELEC ELEC VREF 10k
VCALN CALN 0 {vdd/2}

* PROBE
* The loop is closed inside sink_dac: VGN drives the reference unit, whose drain (IREF)
* feeds the OTA that drives VGN. The OTA input is a gate on IREF, so the loop gain is
* T = -A*B with A = v(VGN)/v(IREF) from a current into IREF and B = v(IREF)/v(VGN) from a
* current into VGN.
IPROBE_REF 0 IREF dc 0 ac 0
IPROBE_GATE 0 VGN dc 0 ac 0

.control
set num_threads=1
alter @iprobe_ref[acmag] = 1n
ac dec 20 0.01 100meg
let forward = v(vgn) / v(iref)
set forward_plot = $curplot
alter @iprobe_ref[acmag] = 0
alter @iprobe_gate[acmag] = 1n
ac dec 20 0.01 100meg
let loop = -{$forward_plot}.forward * v(iref) / v(vgn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let unity_gain_hz = -1
let loop_phase_deg = 0
meas ac unity_gain_hz when loop_db=0
meas ac loop_phase_deg find loop_phase when loop_db=0
let gain_dc = loop_db[0]
let margin = 180 + loop_phase_deg
let ok = 1
if unity_gain_hz < 0
  let ok = 0
end
if gain_dc < 0
  let ok = 0
end
if ok > 0
  echo "phase_margin_deg = $&margin"
  echo "loop_gain_db = $&gain_dc"
else
  echo "phase_margin_deg = failed"
  echo "loop_gain_db = failed"
end
.endc

.end
