* leakage: idle electrode current with EN low and with the channel armed between pulses
.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice
.include $ROOT/spice/channel.spice

.param tr=10n
.param vlow=0.9 vmid={vdd/2} vhigh={vdd-0.9}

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
* Three levels with EN low, then three with the channel calibrated and armed.
Vforce FORCE 0 PWL(0 0 5u {vmid} 10u {vmid} {10u+tr} {vlow} 30u {vlow} {30u+tr} {vmid}
+ 50u {vmid} {50u+tr} {vhigh} 70u {vhigh} {70u+tr} {vmid}
+ 310u {vmid} {310u+tr} {vlow} 330u {vlow} {330u+tr} {vmid} 350u {vmid} {350u+tr} {vhigh})
Velec FORCE ELEC 0

* LOGIC INPUTS
Vclk CLKS 0 PULSE(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk CLKS CLK 1k
Ven ENS 0 PWL(0 0 80u 0 {80u+tr} {vlogic})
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
Rcath PH_CATH 0 1k
Ranod PH_ANOD 0 1k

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
save v(vdd18) v(en) v(cal_done) v(force) i(velec)
tran 20n 370u 0 0.5u
wrdata leakage.txt v(vdd18) v(en) v(cal_done) v(force) i(velec)
.endc
.end
