Largest thin-oxide terminal voltage at pulse openings, code 15 of the 120 and 240 uA ranges
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice

.param tr=10n t1=2u t2=12u t3=20u t4=30u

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
VBIAS_ON BIAS_ON_DRV 0 {vdd}
RBIAS_ON BIAS_ON_DRV BIAS_ON 1k
VBIAS_ON_B BIAS_ON_B_DRV 0 0
RBIAS_ON_B BIAS_ON_B_DRV BIAS_ON_B 1k
VCAL_ON CAL_ON_DRV 0 0
RCAL_ON CAL_ON_DRV CAL_ON 1k
VCAL_ON_B CAL_ON_B_DRV 0 {vdd}
RCAL_ON_B CAL_ON_B_DRV CAL_ON_B 1k

* PULSE OPENINGS
* Range 1 (legs A and B) opens at t1 and closes at t2; range 2 (legs A, B and C) opens at t3.
* Each opening selects code 15, turns F and the mirror on and starts a cathodic phase at once.
VR1 R1_DRV 0 pwl(0 0 {t1} 0 {t1+tr} {vlogic} {t2} {vlogic} {t2+tr} 0 {t3} 0 {t3+tr} {vlogic} {t4} {vlogic} {t4+tr} 0)
VR2 R2_DRV 0 pwl(0 0 {t3} 0 {t3+tr} {vlogic} {t4} {vlogic} {t4+tr} 0)
RSEL_A0 R1_DRV SEL_A0 1k
RSEL_A1 R1_DRV SEL_A1 1k
RSEL_A2 R1_DRV SEL_A2 1k
RSEL_A3 R1_DRV SEL_A3 1k
RSEL_B0 R1_DRV SEL_B0 1k
RSEL_B1 R1_DRV SEL_B1 1k
RSEL_B2 R1_DRV SEL_B2 1k
RSEL_B3 R1_DRV SEL_B3 1k
RSEL_C0 R2_DRV SEL_C0 1k
RSEL_C1 R2_DRV SEL_C1 1k
RSEL_C2 R2_DRV SEL_C2 1k
RSEL_C3 R2_DRV SEL_C3 1k
VON ON_DRV 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t2} {vdd} {t2+tr} 0 {t3} 0 {t3+tr} {vdd} {t4} {vdd} {t4+tr} 0)
VOFF OFF_DRV 0 pwl(0 {vdd} {t1} {vdd} {t1+tr} 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0 {t4} 0 {t4+tr} {vdd})
RS_CATH ON_DRV S_CATH 1k
RS_CATH_B OFF_DRV S_CATH_B 1k
RF_ON ON_DRV F_ON 1k
RF_ON_B OFF_DRV F_ON_B 1k
RM_ON ON_DRV M_ON 1k
RM_ON_B OFF_DRV M_ON_B 1k
VLOW LOW_DRV 0 0
VHIGH HIGH_DRV 0 {vdd}
RS_CAL LOW_DRV S_CAL 1k
RS_CAL_B HIGH_DRV S_CAL_B 1k
RANOD LOW_DRV ANOD 1k
RANOD_B HIGH_DRV ANOD_B 1k
RM_CAL LOW_DRV M_CAL 1k
RM_CAL_B HIGH_DRV M_CAL_B 1k

* TRIM AT MID-SCALE (T5 on, the others off)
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

* ELECTRODE AND CALIBRATION NODE
RELEC ELEC VREF 10k
CCALN CALN VREF 1p

XDAC VDD VDD18 0 IREF IBN_DAC SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_C0 SEL_C1 SEL_C2 SEL_C3 S_CATH S_CATH_B S_CAL S_CAL_B F_ON F_ON_B ELEC CALN DUMP FEED VGN sink_dac
XMIR VDDS 0 FEED IBP_MIR M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN DUMP BIAS_ON source_mirror
XDUMP VDDS 0 VREF IBP_MIR DUMP dump_buffer

.control
set num_threads=1
save v(vref) v(vdds) v(feed) v(vgn) v(xmir.xcore.diode_d) v(xmir.xcore.base_d) v(elec)
tran 5n 35u 0 20n
let gs = v(vdds) - v(feed)
let gd_diode = v(xmir.xcore.diode_d) - v(feed)
let gd_base = v(xmir.xcore.base_d) - v(feed)
let ds_diode = v(vdds) - v(xmir.xcore.diode_d)
let ds_base = v(vdds) - v(xmir.xcore.base_d)
let peak = vecmax(gs)
if vecmax(gd_diode) > peak
  let peak = vecmax(gd_diode)
end
if vecmax(gd_base) > peak
  let peak = vecmax(gd_base)
end
if vecmax(ds_diode) > peak
  let peak = vecmax(ds_diode)
end
if vecmax(ds_base) > peak
  let peak = vecmax(ds_base)
end
if vecmax(v(vgn)) > peak
  let peak = vecmax(v(vgn))
end
let peak_gs = vecmax(gs)
* The openings must have happened: the mirror conducting and the sink pulling ELEC down.
let opened = 1
if peak_gs < 0.8
  let opened = 0
end
if vecmin(v(elec)) > v(vref)[0] - 1
  let opened = 0
end
let peak_gd = vecmax(gd_base)
let peak_ds = vecmax(ds_base)
echo "mirror_vgd_peak_v = $&peak_gd"
echo "mirror_vsd_peak_v = $&peak_ds"
let elec_low = vecmin(v(elec))
echo "mirror_vsg_peak_v = $&peak_gs"
echo "elec_min_v = $&elec_low"
if opened > 0
  echo "thin_oxide_peak_v = $&peak"
else
  echo "thin_oxide_peak_v = failed"
end
.endc

.end
