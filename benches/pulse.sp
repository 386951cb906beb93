* pulse: whole channel, calibration and cathodic-first pulses at codes 15, 8 and 4
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/spice/channel.spice

.param tr=10n

* SUPPLIES
Vvdd VDD 0 PWL(0 0 5u {vdd})
Vvdds VDDS 0 PWL(0 0 5u {vdd})
Vvdd18 VDD18 0 PWL(0 0 5u {vlogic})
Vbiassup IBSUP 0 PWL(0 0 5u {vdd})
Ibias IBSUP IBIAS 1u
Rbias IBSUP IBIAS 1G
Vref VREFS 0 PWL(0 0 5u {vdd/2})
Rref VREFS VREF 100

* ELECTRODE
Velec ELEC ELEC_R 0
Relec ELEC_R VREF 10k

* LOGIC INPUTS
Vclk CLKS 0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk CLKS CLK 1k
Ven ENS 0 PWL(0 0 20u 0 {20u+tr} {vlogic})
Ren ENS EN 1k
Vrange1 RANGE1S 0 0
Rrange1 RANGE1S RANGE1 1k
Vrange0 RANGE0S 0 PWL(0 0 5u {vlogic})
Rrange0 RANGE0S RANGE0 1k

* Codes 15, 8, 4 are set in the gap before each pulse.
Vcode3 CODE3S 0 PWL(0 0 5u {vlogic} 730u {vlogic} {730u+tr} 0)
Vcode2 CODE2S 0 PWL(0 0 5u {vlogic} 480u {vlogic} {480u+tr} 0 730u 0 {730u+tr} {vlogic})
Vcode1 CODE1S 0 PWL(0 0 5u {vlogic} 480u {vlogic} {480u+tr} 0)
Vcode0 CODE0S 0 PWL(0 0 5u {vlogic} 480u {vlogic} {480u+tr} 0)
Rcode3 CODE3S CODE3 1k
Rcode2 CODE2S CODE2 1k
Rcode1 CODE1S CODE1 1k
Rcode0 CODE0S CODE0 1k

* Phases of 100 us, 20 us interphase gap.
Vcath CATHS 0 PWL(0 0 250u 0 {250u+tr} {vlogic} 350u {vlogic} {350u+tr} 0
+ 500u 0 {500u+tr} {vlogic} 600u {vlogic} {600u+tr} 0
+ 750u 0 {750u+tr} {vlogic} 850u {vlogic} {850u+tr} 0)
Vanod ANODS 0 PWL(0 0 370u 0 {370u+tr} {vlogic} 470u {vlogic} {470u+tr} 0
+ 620u 0 {620u+tr} {vlogic} 720u {vlogic} {720u+tr} 0
+ 870u 0 {870u+tr} {vlogic} 970u {vlogic} {970u+tr} 0)
Rcath CATHS PH_CATH 1k
Ranod ANODS PH_ANOD 1k

* OUTPUT PIN LOADS
Cdone CAL_DONE 0 50f
Ctrim5 TRIM5 0 50f
Ctrim4 TRIM4 0 50f
Ctrim3 TRIM3 0 50f
Ctrim2 TRIM2 0 50f
Ctrim1 TRIM1 0 50f
Ctrim0 TRIM0 0 50f

xchan VDD VDDS VDD18 0 IBIAS VREF ELEC CLK EN CODE3 CODE2 CODE1 CODE0 RANGE1 RANGE0
+ PH_CATH PH_ANOD CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd18) v(en) v(cal_done) v(ph_cath) v(ph_anod) v(code3) v(code2) v(code1) v(code0) v(range1) v(range0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(velec) i(vvdd) i(vvdd18) v(xchan.intout) v(xchan.caln) v(xchan.vgn) v(elec)
tran 20n 985u 0 0.5u
wrdata pulse.txt v(vdd18) v(en) v(cal_done) v(ph_cath) v(ph_anod) v(code3) v(code2) v(code1) v(code0) v(range1) v(range0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(velec) i(vvdd) i(vvdd18) v(xchan.intout) v(xchan.caln) v(xchan.vgn) v(elec)
.endc
.end
