* idle_stress: thin-oxide terminal voltages of the DAC and mirror units while the bias is down
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice
.include $ROOT/spice/channel.spice

.param tr=10n

* STATES WITH THE BIAS DOWN
* 0 us: VDD18 first and VDD at 40 us, EN low. 152 us: EN high with RANGE 3. 202 us: RANGE 1
* starts a calibration, and EN falls in its settle, so IDLE holds TRIM 100000. 400 us: VDD
* goes down and EN starts a search that the dead comparator refuses twice, so the controller
* locks near 705 us; VDD returns at 730 us while it is locked. 902 us: EN falls. 920 us:
* VDD18 goes down, with the level shifters holding their outputs off, and returns at 980 us
* after VDD.
Vvdd VDD 0 PWL(0 0 40u 0 50u {vdd} 400u {vdd} 410u 0 730u 0 740u {vdd})
Vvdds VDDS VDD 0
Vvdd18 VDD18 0 PWL(0 0 10u {vlogic} 920u {vlogic} 930u 0 980u 0 990u {vlogic})
Ven ENS 0 PWL(0 0 152u 0 {152u+tr} {vlogic} 215u {vlogic} {215u+tr} 0
+ 422u 0 {422u+tr} {vlogic} 902u {vlogic} {902u+tr} 0)
Ren ENS EN 1k
Vrange1 RANGE1S 0 PWL(0 0 10u {vlogic} 202u {vlogic} {202u+tr} 0)
Rrange1 RANGE1S RANGE1 1k
Vrange0 RANGE0S 0 PWL(0 0 10u {vlogic})
Rrange0 RANGE0S RANGE0 1k

* CLOCK
* The clock runs in bursts around each change of state and stops for the holds, where the
* logic is static and its edges would set the time step. Its first edges fall while the
* power-on reset is still low, which clears the controller's flops.
Vclk1 CLK1 0 PULSE(0 {vlogic} 12.5u 5n 5n 495n 1u 30)
Vclk2 CLK2 CLK1 PULSE(0 {vlogic} 150.5u 5n 5n 495n 1u 15)
Vclk3 CLK3 CLK2 PULSE(0 {vlogic} 200.5u 5n 5n 495n 1u 20)
Vclk4 CLK4 CLK3 PULSE(0 {vlogic} 420.5u 5n 5n 495n 1u 292)
Vclk5 CLK5 CLK4 PULSE(0 {vlogic} 900.5u 5n 5n 495n 1u 15)
Vclk6 CLKS CLK5 PULSE(0 {vlogic} 982.5u 5n 5n 495n 1u 40)
Rclk CLKS CLK 1k

* Bench bias source and reference electrode follow VDD.
Bbias VDD IBIAS I=1u*min(1, max(0, v(VDD)/2))
Evref VREFS 0 VDD 0 0.5
Rref VREFS VREF 100

* ELECTRODE
Relec ELEC VREF 10k

* LOGIC INPUTS
Vlow LOWS 0 0
Rcath LOWS PH_CATH 1k
Ranod LOWS PH_ANOD 1k
Vcode CODES 0 PWL(0 0 10u {vlogic})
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
save v(vdd) v(vdds) v(vdd18) v(en) v(range1) v(range0) v(cal_done) v(xchan.bias_on18)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xchan.feed) v(xchan.vgn)
+ v(xchan.xmir.xcore.diode_d) v(xchan.xmir.xcore.base_d) v(xchan.xmir.xcore.t5_d)
+ v(xchan.xmir.xcore.t4_d) v(xchan.xmir.xcore.t3_d) v(xchan.xmir.xcore.t2_d)
+ v(xchan.xmir.xcore.fine_s1) v(xchan.xmir.xcore.fine_d) v(xchan.xmir.xcore.t1_d)
+ v(xchan.xmir.xcore.t0_d) v(xchan.xmir.xcore.half_s1) v(xchan.xmir.xcore.half_d)
+ v(xchan.xdac.xcore.net1) v(xchan.xdac.xcore.net2) v(xchan.xdac.xcore.net3)
+ v(xchan.xdac.xcore.net4) v(xchan.xdac.xcore.net5) v(xchan.xdac.xcore.net6)
+ v(xchan.xdac.xcore.net7) v(xchan.xdac.xcore.net8) v(xchan.xdac.xcore.net9)
+ v(xchan.xdac.xcore.net10) v(xchan.xdac.xcore.net11) v(xchan.xdac.xcore.net12)
+ v(xchan.xdac.xcore.net13) v(xchan.xdac.xcore.net14) v(xchan.xdac.xcore.net15)
+ v(xchan.xdac.xcore.net16) v(xchan.xdac.xcore.net17) v(xchan.xdac.xcore.net18)
+ v(xchan.xdac.xcore.net19) v(xchan.xdac.xcore.net20) v(xchan.xdac.xcore.net21)
+ v(xchan.xdac.xcore.net22) v(xchan.xdac.xcore.net23) v(xchan.xdac.xcore.net24)
+ v(xchan.xdac.xcore.net25)
tran 20n 1150u 0 2u
wrdata idle_stress.txt v(vdd) v(vdds) v(vdd18) v(en) v(range1) v(range0) v(cal_done)
+ v(xchan.bias_on18) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xchan.feed)
+ v(xchan.vgn) v(xchan.xmir.xcore.diode_d) v(xchan.xmir.xcore.base_d)
+ v(xchan.xmir.xcore.t5_d) v(xchan.xmir.xcore.t4_d) v(xchan.xmir.xcore.t3_d)
+ v(xchan.xmir.xcore.t2_d) v(xchan.xmir.xcore.fine_s1) v(xchan.xmir.xcore.fine_d)
+ v(xchan.xmir.xcore.t1_d) v(xchan.xmir.xcore.t0_d) v(xchan.xmir.xcore.half_s1)
+ v(xchan.xmir.xcore.half_d) v(xchan.xdac.xcore.net1) v(xchan.xdac.xcore.net2)
+ v(xchan.xdac.xcore.net3) v(xchan.xdac.xcore.net4) v(xchan.xdac.xcore.net5)
+ v(xchan.xdac.xcore.net6) v(xchan.xdac.xcore.net7) v(xchan.xdac.xcore.net8)
+ v(xchan.xdac.xcore.net9) v(xchan.xdac.xcore.net10) v(xchan.xdac.xcore.net11)
+ v(xchan.xdac.xcore.net12) v(xchan.xdac.xcore.net13) v(xchan.xdac.xcore.net14)
+ v(xchan.xdac.xcore.net15) v(xchan.xdac.xcore.net16) v(xchan.xdac.xcore.net17)
+ v(xchan.xdac.xcore.net18) v(xchan.xdac.xcore.net19) v(xchan.xdac.xcore.net20)
+ v(xchan.xdac.xcore.net21) v(xchan.xdac.xcore.net22) v(xchan.xdac.xcore.net23)
+ v(xchan.xdac.xcore.net24) v(xchan.xdac.xcore.net25)
.endc
.end
