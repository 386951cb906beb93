Cascode-gate bias and gate line at pulse openings of code 15, 240 uA range, 2 us gap
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice

.param tr=10n t1=5u t2=45u t3=47u t4=87u t5=100u t6=140u t7=142u t8=182u

* SUPPLIES
VDD VDD 0 {vdd}
VDDS VDDS 0 {vdd}
VDD18 VDD18 0 {vlogic}
VREFS VREFS 0 {vdd/2}
RREF VREFS VREF 100

* BIAS
IBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 1g
XBIAS VDD 0 IBIAS BIAS_ON BIAS_ON_B CAL_ON CAL_ON_B IREF IBN_DAC IBP_MIR IB_INT IB_CMP bias
RINT IB_INT 0 1meg
RCMP IB_CMP 0 1meg
VLOW LOW_DRV 0 0
VHIGH HIGH_DRV 0 {vdd}
RBIAS_ON HIGH_DRV BIAS_ON 1k
RBIAS_ON_B LOW_DRV BIAS_ON_B 1k
RCAL_ON LOW_DRV CAL_ON 1k
RCAL_ON_B HIGH_DRV CAL_ON_B 1k

* PULSES
* The controller selects the legs only while a pulse is open, so at every opening all
* twelve cascode-gate lines charge from VSS. The first opening at t1 is the first after
* power-up; the second at t5 repeats the same code 13 us after the first pulse closed.
* Cathodic phases run from t1 to t2 and t5 to t6, anodic phases from t3 to t4 and t7 to t8.
VSEL SEL_DRV 0 pwl(0 0 {t1} 0 {t1+tr} {vlogic} {t4} {vlogic} {t4+tr} 0 {t5} 0 {t5+tr} {vlogic} {t8} {vlogic} {t8+tr} 0)
RSEL_A0 SEL_DRV SEL_A0 1k
RSEL_A1 SEL_DRV SEL_A1 1k
RSEL_A2 SEL_DRV SEL_A2 1k
RSEL_A3 SEL_DRV SEL_A3 1k
RSEL_B0 SEL_DRV SEL_B0 1k
RSEL_B1 SEL_DRV SEL_B1 1k
RSEL_B2 SEL_DRV SEL_B2 1k
RSEL_B3 SEL_DRV SEL_B3 1k
RSEL_C0 SEL_DRV SEL_C0 1k
RSEL_C1 SEL_DRV SEL_C1 1k
RSEL_C2 SEL_DRV SEL_C2 1k
RSEL_C3 SEL_DRV SEL_C3 1k
VON ON_DRV 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t5} 0 {t5+tr} {vdd} {t8} {vdd} {t8+tr} 0)
VOFF OFF_DRV 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t4} 0 {t4+tr} {vdd} {t5} {vdd} {t5+tr} 0 {t8} 0 {t8+tr} {vdd})
RF_ON ON_DRV F_ON 1k
RF_ON_B OFF_DRV F_ON_B 1k
RM_ON ON_DRV M_ON 1k
RM_ON_B OFF_DRV M_ON_B 1k
VCATH CATH_DRV 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0 {t5} 0 {t5+tr} {vdd} {t6} {vdd} {t6+tr} 0)
VCATH_B CATH_B_DRV 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t5} {vdd} {t5+tr} 0 {t6} 0 {t6+tr} {vdd})
RS_CATH CATH_DRV S_CATH 1k
RS_CATH_B CATH_B_DRV S_CATH_B 1k
VANOD ANOD_DRV 0 pwl(0 0 {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0 {t7} 0 {t7+tr} {vdd} {t8} {vdd} {t8+tr} 0)
VANOD_B ANOD_B_DRV 0 pwl(0 {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd} {t7} {vdd} {t7+tr} 0 {t8} 0 {t8+tr} {vdd})
RANOD ANOD_DRV ANOD 1k
RANOD_B ANOD_B_DRV ANOD_B 1k
RS_CAL LOW_DRV S_CAL 1k
RS_CAL_B HIGH_DRV S_CAL_B 1k
RM_CAL LOW_DRV M_CAL 1k
RM_CAL_B HIGH_DRV M_CAL_B 1k

* TRIM AT MID-SCALE, HALF STEP ON
RT5 HIGH_DRV T5 1k
RT5_B LOW_DRV T5_B 1k
RT4 LOW_DRV T4 1k
RT4_B HIGH_DRV T4_B 1k
RT3 LOW_DRV T3 1k
RT3_B HIGH_DRV T3_B 1k
RT2 LOW_DRV T2 1k
RT2_B HIGH_DRV T2_B 1k
RT1 LOW_DRV T1 1k
RT1_B HIGH_DRV T1_B 1k
RT0 LOW_DRV T0 1k
RT0_B HIGH_DRV T0_B 1k
RHALF HIGH_DRV HALF 1k
RHALF_B LOW_DRV HALF_B 1k

* ELECTRODE
* 5 kOhm keeps ELEC 1.2 V off VREF at 240 uA, inside the sink's compliance.
VELEC ELEC ELEC_R 0
RELEC ELEC_R VREF 5k
CCALN CALN VREF 1p

XDAC VDD VDD18 0 IREF IBN_DAC SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_C0 SEL_C1 SEL_C2 SEL_C3 S_CATH S_CATH_B S_CAL S_CAL_B F_ON F_ON_B ELEC CALN DUMP FEED VGN sink_dac
XMIR VDDS 0 FEED IBP_MIR M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN DUMP BIAS_ON source_mirror
XDUMP VDDS 0 VREF IBP_MIR DUMP dump_buffer

.control
set num_threads=1
save v(ibn_dac) v(vgn) v(xdac.cg_c3) i(velec)
tran 5n 185u 0 20n

* FIRST PULSE
meas tran vcn_before avg v(ibn_dac) from=3u to=4.9u
meas tran vcn_min min v(ibn_dac) from=5u to=45u
meas tran line_end avg v(xdac.cg_c3) from=39u to=44u
let line_near = line_end - 0.01
meas tran line_settle when v(xdac.cg_c3)=line_near rise=1 from=5u
meas tran first_cath_end avg i(velec) from=39u to=44u
meas tran first_cath_peak min i(velec) from=6u to=44u
meas tran first_cath_dip max i(velec) from=6u to=44u
meas tran first_cath_charge integ i(velec) from=6u to=44u
meas tran first_anod_end avg i(velec) from=81u to=86u
meas tran first_anod_peak max i(velec) from=48u to=86u
meas tran first_anod_dip min i(velec) from=48u to=86u
meas tran first_anod_charge integ i(velec) from=48u to=86u

* SECOND PULSE, SAME CODE
meas tran repeat_cath_end avg i(velec) from=134u to=139u
meas tran repeat_cath_peak min i(velec) from=101u to=139u
meas tran repeat_cath_dip max i(velec) from=101u to=139u
meas tran repeat_cath_charge integ i(velec) from=101u to=139u
meas tran repeat_anod_end avg i(velec) from=176u to=181u
meas tran repeat_anod_peak max i(velec) from=143u to=181u
meas tran repeat_anod_dip min i(velec) from=143u to=181u
meas tran repeat_anod_charge integ i(velec) from=143u to=181u

* Excursions from 1 us after each phase opens, relative to the phase's last 5 us, and the
* charge of those 38 us against the same plateau.
let vcn_dip_mv = 1000 * (vcn_before - vcn_min)
let line_settle_us = 1e6 * (line_settle - 5u)
let first_cath_high_pct = 100 * (first_cath_peak / first_cath_end - 1)
let first_cath_low_pct = 100 * (first_cath_dip / first_cath_end - 1)
let first_cath_charge_pct = 100 * (first_cath_charge / (first_cath_end * 38u) - 1)
let first_anod_high_pct = 100 * (first_anod_peak / first_anod_end - 1)
let first_anod_low_pct = 100 * (first_anod_dip / first_anod_end - 1)
let first_anod_charge_pct = 100 * (first_anod_charge / (first_anod_end * 38u) - 1)
let repeat_cath_high_pct = 100 * (repeat_cath_peak / repeat_cath_end - 1)
let repeat_cath_low_pct = 100 * (repeat_cath_dip / repeat_cath_end - 1)
let repeat_cath_charge_pct = 100 * (repeat_cath_charge / (repeat_cath_end * 38u) - 1)
let repeat_anod_high_pct = 100 * (repeat_anod_peak / repeat_anod_end - 1)
let repeat_anod_low_pct = 100 * (repeat_anod_dip / repeat_anod_end - 1)
let repeat_anod_charge_pct = 100 * (repeat_anod_charge / (repeat_anod_end * 38u) - 1)
let opening_error_pct = abs(first_cath_charge_pct)
if abs(first_anod_charge_pct) > opening_error_pct
  let opening_error_pct = abs(first_anod_charge_pct)
end
if abs(repeat_cath_charge_pct) > opening_error_pct
  let opening_error_pct = abs(repeat_cath_charge_pct)
end
if abs(repeat_anod_charge_pct) > opening_error_pct
  let opening_error_pct = abs(repeat_anod_charge_pct)
end

* Every phase must have delivered its plateau, or no figure is printed.
let delivered = 1
if first_cath_end > -200u
  let delivered = 0
end
if first_anod_end < 200u
  let delivered = 0
end
if repeat_cath_end > -200u
  let delivered = 0
end
if repeat_anod_end < 200u
  let delivered = 0
end
if delivered > 0
  echo "vcn_before_v = $&vcn_before"
  echo "vcn_dip_mv = $&vcn_dip_mv"
  echo "line_settle_us = $&line_settle_us"
  echo "first_cath_high_pct = $&first_cath_high_pct"
  echo "first_cath_low_pct = $&first_cath_low_pct"
  echo "first_cath_charge_pct = $&first_cath_charge_pct"
  echo "first_anod_high_pct = $&first_anod_high_pct"
  echo "first_anod_low_pct = $&first_anod_low_pct"
  echo "first_anod_charge_pct = $&first_anod_charge_pct"
  echo "repeat_cath_high_pct = $&repeat_cath_high_pct"
  echo "repeat_cath_low_pct = $&repeat_cath_low_pct"
  echo "repeat_cath_charge_pct = $&repeat_cath_charge_pct"
  echo "repeat_anod_high_pct = $&repeat_anod_high_pct"
  echo "repeat_anod_low_pct = $&repeat_anod_low_pct"
  echo "repeat_anod_charge_pct = $&repeat_anod_charge_pct"
  echo "opening_error_pct = $&opening_error_pct"
else
  echo "vcn_dip_mv = failed"
  echo "opening_error_pct = failed"
end
.endc

.end
