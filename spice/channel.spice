* Biphasic stimulus channel, top level

.subckt channel VDD VDDS VDD18 VSS IBIAS VREF ELEC CLK EN CODE3 CODE2 CODE1 CODE0 RANGE1 RANGE0
+ PH_CATH PH_ANOD CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* PHASE INPUT FILTERS
xflt_cath VDD18 VSS PH_CATH PH_CATH_F deglitch
xflt_anod VDD18 VSS PH_ANOD PH_ANOD_F deglitch

* POWER-ON RESET AND CONTROLLER
xpor VDD18 VSS POR_N por
xctl VDD18 VSS CLK POR_N EN CODE3 CODE2 CODE1 CODE0 RANGE1 RANGE0 PH_CATH_F PH_ANOD_F COMP CUT_CATH CUT_ANOD
+ CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SEL_A3 SEL_A2 SEL_A1 SEL_A0 SEL_B3 SEL_B2 SEL_B1 SEL_B0 SEL_C3 SEL_C2 SEL_C1 SEL_C0
+ S_CATH18 S_CAL18 F_ON18 M_ON18 ANOD18 M_CAL18 HALF18 INT_RST18 BIAS_ON18 CAL_ON18 controller_io

* PHASE WIDTH TIMERS
xtim_cath VDD VDD18 VSS S_CATH18 CUT_CATH phase_timer
xtim_anod VDD VDD18 VSS ANOD18 CUT_ANOD phase_timer

* LEVEL SHIFTERS
xls_cath VDD VDD18 VSS S_CATH18 S_CATH S_CATH_B level_shifter
xls_anod VDD VDD18 VSS ANOD18 ANOD ANOD_B level_shifter
xls_scal VDD VDD18 VSS S_CAL18 S_CAL S_CAL_B level_shifter
xls_mcal VDD VDD18 VSS M_CAL18 M_CAL M_CAL_B level_shifter
xls_fon VDD VDD18 VSS F_ON18 F_ON F_ON_B level_shifter
xls_mon VDD VDD18 VSS M_ON18 M_ON M_ON_B level_shifter
xls_t0 VDD VDD18 VSS TRIM0 T0 T0_B level_shifter
xls_t1 VDD VDD18 VSS TRIM1 T1 T1_B level_shifter
xls_t2 VDD VDD18 VSS TRIM2 T2 T2_B level_shifter
xls_t3 VDD VDD18 VSS TRIM3 T3 T3_B level_shifter
xls_t4 VDD VDD18 VSS TRIM4 T4 T4_B level_shifter
xls_t5 VDD VDD18 VSS TRIM5 T5 T5_B level_shifter
xls_half VDD VDD18 VSS HALF18 HALF HALF_B level_shifter
xls_rst VDD VDD18 VSS INT_RST18 INT_RST INT_RST_B level_shifter
xls_bias VDD VDD18 VSS BIAS_ON18 BIAS_ON BIAS_ON_B level_shifter
xls_cal VDD VDD18 VSS CAL_ON18 CAL_ON CAL_ON_B level_shifter

* BIAS
xbias VDD VSS IBIAS BIAS_ON BIAS_ON_B CAL_ON CAL_ON_B IREF IBN_DAC IBP_MIR IB_INT IB_CMP bias

* SINK DAC AND SOURCE MIRROR
xdac VDD VDD18 VSS IREF IBN_DAC SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_B0 SEL_B1 SEL_B2 SEL_B3
+ SEL_C0 SEL_C1 SEL_C2 SEL_C3 S_CATH S_CATH_B S_CAL S_CAL_B F_ON F_ON_B ELEC CALN DUMP FEED VGN sink_dac
xmir VDDS VSS FEED IBP_MIR M_ON M_ON_B ANOD ANOD_B M_CAL M_CAL_B T0 T0_B T1 T1_B T2 T2_B
+ T3 T3_B T4 T4_B T5 T5_B HALF HALF_B ELEC CALN DUMP BIAS_ON source_mirror
xdump VDDS VSS VREF IBP_MIR DUMP dump_buffer

* CALIBRATION INTEGRATOR AND COMPARATOR
xint VDD VSS VREF CALN INTOUT IB_INT INT_RST INT_RST_B integrator
xcmp VDD VDD18 VSS INTOUT VREF IB_CMP CAL_ON18 COMP comparator

* TOP-LEVEL WIRE LOADS
* Estimates: electrode route to the pad, feed route between DAC and mirror, calibration node.
CW_ELEC ELEC VSS 300f
CW_FEED FEED VSS 150f
CW_CALN CALN VSS 100f
* The controller does not take the cuts yet: the timer outputs end in their wires.
CW_CUT_CATH CUT_CATH VSS 5f
CW_CUT_ANOD CUT_ANOD VSS 5f
.ends channel
