* pulse: whole channel, calibration and cathodic-first pulses at codes 15, 8 and 4
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice
.include $ROOT/spice/channel.spice

.param tr=10n

* KLU takes this bench's 19 runs (three corners, 16 samples) about 25 % faster than the
* default sparse solver (8 to 10 against 10 to 13 minutes a run on eight busy cores). The leakage and idle_stress
* benches keep the default: with KLU they took up to three times as long.
.option klu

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
Vcode3 CODE3S 0 PWL(0 0 5u {vlogic} 802u {vlogic} {802u+tr} 0)
Vcode2 CODE2S 0 PWL(0 0 5u {vlogic} 552u {vlogic} {552u+tr} 0 802u 0 {802u+tr} {vlogic})
Vcode1 CODE1S 0 PWL(0 0 5u {vlogic} 552u {vlogic} {552u+tr} 0)
Vcode0 CODE0S 0 PWL(0 0 5u {vlogic} 552u {vlogic} {552u+tr} 0)
Rcode3 CODE3S CODE3 1k
Rcode2 CODE2S CODE2 1k
Rcode1 CODE1S CODE1 1k
Rcode0 CODE0S CODE0 1k

* Phases of 100 us. The first pulse opens 320 us after EN, clear of a calibration with one
* retry, and uses the 2 us minimum interphase gap. Codes 8 and 4 use a 20 us gap.
Vcath CATHS 0 PWL(0 0 340u 0 {340u+tr} {vlogic} 440u {vlogic} {440u+tr} 0
+ 572u 0 {572u+tr} {vlogic} 672u {vlogic} {672u+tr} 0
+ 822u 0 {822u+tr} {vlogic} 922u {vlogic} {922u+tr} 0)
Vanod ANODS 0 PWL(0 0 442u 0 {442u+tr} {vlogic} 542u {vlogic} {542u+tr} 0
+ 692u 0 {692u+tr} {vlogic} 792u {vlogic} {792u+tr} 0
+ 942u 0 {942u+tr} {vlogic} 1042u {vlogic} {1042u+tr} 0)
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
tran 20n 1057.5u 0 0.5u
wrdata pulse.txt v(vdd18) v(en) v(cal_done) v(ph_cath) v(ph_anod) v(code3) v(code2) v(code1) v(code0) v(range1) v(range0) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(velec) i(vvdd) i(vvdd18) v(xchan.intout) v(xchan.caln) v(xchan.vgn) v(elec)
.endc
.end
