* startup: electrode charge through power-up, both supply orders and EN high before VDD
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/spice/channel.spice

.param tr=10n

* SUPPLY SEQUENCES
* 0 us: VDD18 first, VDD 100 us later, then EN. 400 us: VDD first, VDD18 100 us later,
* then EN. 800 us: VDD18, then EN, and VDD only 100 us after EN.
Vvdd VDD 0 PWL(0 0 110u 0 120u {vdd} 320u {vdd} 330u 0
+ 400u 0 410u {vdd} 720u {vdd} 730u 0
+ 920u 0 930u {vdd})
Vvdds VDDS 0 PWL(0 0 110u 0 120u {vdd} 320u {vdd} 330u 0
+ 400u 0 410u {vdd} 720u {vdd} 730u 0
+ 920u 0 930u {vdd})
Vvdd18 VDD18 0 PWL(0 0 10u {vlogic} 320u {vlogic} 330u 0
+ 510u 0 520u {vlogic} 720u {vlogic} 730u 0
+ 800u 0 810u {vlogic})
Ven ENS 0 PWL(0 0 130u 0 {130u+tr} {vlogic} 300u {vlogic} {300u+tr} 0
+ 530u 0 {530u+tr} {vlogic} 700u {vlogic} {700u+tr} 0
+ 820u 0 {820u+tr} {vlogic} 1150u {vlogic} {1150u+tr} 0)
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
save v(vdd) v(vdd18) v(en) v(cal_done) i(velec)
tran 20n 1160u 0 0.5u
wrdata startup.txt v(vdd) v(vdd18) v(en) v(cal_done) i(velec)
.endc
.end
