* leakage: idle electrode current after a code-15 pulse, armed between pulses and with EN low
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/build/xschem/sink_dac.spice
.include $ROOT/build/xschem/source_mirror.spice
.include $ROOT/spice/channel.spice

.param tr=10n
.param tf=10u
.param vlow=0.9 vmid={vdd/2} vhigh={vdd-0.9}

* Gear integration: the trapezoidal rule leaves the electrode current ringing by tens of nA
* from step to step after each forced level change, once the holds take 10 us steps.
.option method=gear

* SUPPLIES
Vvdd VDD 0 PWL(0 0 5u {vdd})
Vvdds VDDS 0 PWL(0 0 5u {vdd})
Vvdd18 VDD18 0 PWL(0 0 5u {vlogic})
Vbiassup IBSUP 0 PWL(0 0 5u {vdd})
Ibias IBSUP IBIAS 1u
Rbias IBSUP IBIAS 1G
Vref VREFS 0 PWL(0 0 5u {vdd/2})
Rref VREFS VREF 100

* FORCED ELECTRODE
* Each state holds every level for 10 ms, because the sink node takes milliseconds to settle
* on junction leakage. Armed from 0.4 ms, EN low from 30.42 ms.
Vforce FORCE 0 PWL(0 0 5u {vmid}
+ 10.4m {vmid} {10.4m+tf} {vlow} 20.4m {vlow} {20.4m+tf} {vhigh}
+ 30.4m {vhigh} {30.4m+tf} {vmid}
+ 40.42m {vmid} {40.42m+tf} {vlow} 50.42m {vlow} {50.42m+tf} {vhigh})
Velec FORCE ELEC 0

* LOGIC INPUTS
* The clock runs through calibration and the pulse, stops for the armed levels, and runs
* again for 20 cycles around the EN fall. The logic is static while it is stopped, and the
* clock's edges would otherwise set the time step of the long holds.
Vclk1 CLKA 0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u 400)
Vclk2 CLKS CLKA PULSE(0 {vlogic} 30.4005m 5n 5n 495n 1u 20)
Rclk CLKS CLK 1k
Ven ENS 0 PWL(0 0 20u 0 {20u+tr} {vlogic} 30.402m {vlogic} {30.402m+tr} 0)
Ren ENS EN 1k
Vrange1 RANGE1S 0 0
Rrange1 RANGE1S RANGE1 1k
Vrange0 RANGE0S 0 PWL(0 0 5u {vlogic})
Rrange0 RANGE0S RANGE0 1k
Vcode CODES 0 PWL(0 0 5u {vlogic})
Rcode3 CODES CODE3 1k
Rcode2 CODES CODE2 1k
Rcode1 CODES CODE1 1k
Rcode0 CODES CODE0 1k

* One pulse at code 15 latches the code that the armed state holds.
Vcath CATHS 0 PWL(0 0 340u 0 {340u+tr} {vlogic} 360u {vlogic} {360u+tr} 0)
Vanod ANODS 0 PWL(0 0 370u 0 {370u+tr} {vlogic} 390u {vlogic} {390u+tr} 0)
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
save v(vdd18) v(en) v(cal_done) v(ph_cath) v(ph_anod) v(force) i(velec)
tran 20n 60.42m 0 10u
wrdata leakage.txt v(vdd18) v(en) v(cal_done) v(ph_cath) v(ph_anod) v(force) i(velec)
.endc
.end
