* startup: electrode charge through power-up, both supply orders and EN high before VDD
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice
.include $ROOT/spice/channel.spice

.param tr=10n

* KLU: 13.5 to 14.6 minutes a corner against 21 to 24 with the default sparse solver
* (clean-clone runs); the stray charges move by less than 0.0001 pC, the rest not at all.
.option klu

* SUPPLY SEQUENCES
* 0 us: VDD18 first, VDD 50 us later, then EN. 420 us: VDD first, VDD18 60 us later, then
* EN. 840 us: VDD18, then EN, and VDD only between the first and second trial decisions of
* the search (EN + 84.5 us and EN + 102.5 us), so that the first decision is taken with the
* analog side dead and the verification runs on powered transistors. The first two EN
* windows are 300 us, longer than a calibration with one stepped verification (295 us).
* The last runs to the end, 455 us: where the second decision is still taken while the
* gate line settles, both verifications fail and the search is repeated without the
* settle, which ends about 440 us after EN.
* EN follows VDD18 by 40 us in the last case because the power-on reset holds the
* controller for about 17 us after a 10 us VDD18 ramp at the slow corner, which would
* otherwise move the decisions past the VDD ramp.
Vvdd VDD 0 PWL(0 0 60u 0 70u {vdd} 390u {vdd} 400u 0
+ 420u 0 430u {vdd} 810u {vdd} 820u 0
+ 966u 0 976u {vdd})
Vvdds VDDS 0 PWL(0 0 60u 0 70u {vdd} 390u {vdd} 400u 0
+ 420u 0 430u {vdd} 810u {vdd} 820u 0
+ 966u 0 976u {vdd})
Vvdd18 VDD18 0 PWL(0 0 10u {vlogic} 390u {vlogic} 400u 0
+ 480u 0 490u {vlogic} 810u {vlogic} 820u 0
+ 840u 0 850u {vlogic})
Ven ENS 0 PWL(0 0 80u 0 {80u+tr} {vlogic} 380u {vlogic} {380u+tr} 0
+ 500u 0 {500u+tr} {vlogic} 800u {vlogic} {800u+tr} 0
+ 880u 0 {880u+tr} {vlogic})
Ren ENS EN 1k

* Bench bias source and reference electrode follow VDD.
Bbias VDD IBIAS I=1u*min(1, max(0, v(VDD)/2))
Evref VREFS 0 VDD 0 0.5
Rref VREFS VREF 100

* ELECTRODE
Velec ELEC ELEC_R 0
Relec ELEC_R VREF 10k

* LOGIC INPUTS
* Phase enables keep pulsing through every power-up and calibration.
Vclk CLKS 0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk CLKS CLK 1k
Vcath CATHS 0 PULSE(0 {vlogic} 2u {tr} {tr} 20u 50u)
Vanod ANODS 0 PULSE(0 {vlogic} 27u {tr} {tr} 20u 50u)
Rcath CATHS PH_CATH 1k
Ranod ANODS PH_ANOD 1k
Rrange1 RANGE1 0 1k
Vrange0 RANGE0S 0 {vlogic}
Rrange0 RANGE0S RANGE0 1k
Vcode CODES 0 {vlogic}
Rcode3 CODES CODE3 1k
Rcode2 CODES CODE2 1k
Rcode1 CODES CODE1 1k
Rcode0 CODES CODE0 1k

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
save v(vdd) v(vdd18) v(en) v(cal_done) i(velec) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xchan.int_rst18)
tran 20n 1335u 0 0.5u
wrdata startup.txt v(vdd) v(vdd18) v(en) v(cal_done) i(velec) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xchan.int_rst18)
.endc
.end
