level shifter delays, static current and the VDD18-absent state

.include $ROOT/build/spice/stdcells.spice

* DELAYS AND STATIC CURRENT
* IN comes from a kit buffer, and each output carries 0.5 pF of switch gates
* the buffer has its own supply, so the supply currents are the shifter's alone
VDD vdd 0 {vdd}
VDD18 vdd18 0 {vlogic}
Vbuffer vbuffer 0 {vlogic}
Vin src 0 pulse(0 {vlogic} 5u 5n 5n 10u 20u)
Rin src drive 1k
xdrive drive 0 0 vbuffer vbuffer in sky130_fd_sc_hd__buf_2
xls vdd vdd18 0 in out out_b level_shifter
Cload1 out 0 0.5p
Cload2 out_b 0 0.5p

* VDD UP, VDD18 AT 0 V, THEN A SLOW VDD18 RAMP
* IN is low, as the controller holds it in reset
VDDa vdda 0 pwl(0 0 10u {vdd})
VDD18a vdd18a 0 pwl(0 0 100u 0 600u {vlogic})
xdrivea 0 0 0 vdd18a vdd18a ina sky130_fd_sc_hd__buf_2
xlsa vdda vdd18a 0 ina outa outa_b level_shifter
Cload3 outa 0 0.5p
Cload4 outa_b 0 0.5p

* VDD18 LOST WITHIN 1 US WHILE IN IS HIGH
VDD18c vdd18c 0 pwl(0 {vlogic} 300u {vlogic} 301u 0)
xdrivec vdd18c 0 0 vdd18c vdd18c inc sky130_fd_sc_hd__buf_2
VDDc vddc 0 {vdd}
xlsc vddc vdd18c 0 inc outc outc_b level_shifter
Cload5 outc 0 0.5p
Cload6 outc_b 0 0.5p

.csparam vdd_half={vdd/2} vlogic_half={vlogic/2} vdd_low={0.1*vdd} vdd_high={0.9*vdd}

.control
set num_threads=1
save in out out_b outa outa_b vdd18a outc outc_b vdd#branch vdd18#branch
tran 10n 650u 0 100n
meas tran in_rise when v(in)=$&vlogic_half rise=2
meas tran out_rise when v(out)=$&vdd_half rise=2
meas tran in_fall when v(in)=$&vlogic_half fall=2
meas tran out_fall when v(out)=$&vdd_half fall=2
meas tran outb_fall when v(out_b)=$&vdd_half fall=2
meas tran outb_rise when v(out_b)=$&vdd_half rise=2
meas tran ivdd_high avg i(VDD) from=27u to=34u
meas tran ivdd18_high avg i(VDD18) from=27u to=34u
meas tran ivdd_low avg i(VDD) from=37u to=44u
meas tran ivdd18_low avg i(VDD18) from=37u to=44u
meas tran outa_max max v(outa) from=10u to=600u
meas tran outa_b_min min v(outa_b) from=10u to=600u
meas tran outc_high find v(outc) at=290u
meas tran outc_end find v(outc) at=320u
meas tran outc_b_end find v(outc_b) at=320u
let delay_rise_ns = (out_rise - in_rise) * 1e9
let delay_fall_ns = (out_fall - in_fall) * 1e9
let skew_ns = abs(delay_fall_ns - delay_rise_ns)
let skew_b_ns = abs((outb_rise - in_fall) - (outb_fall - in_rise)) * 1e9
let static_high = abs(ivdd_high) + abs(ivdd18_high)
let static_low = abs(ivdd_low) + abs(ivdd18_low)
let static_na = 1e9 * max(static_high, static_low)
let absent_ok = (outa_max lt vdd_low) and (outa_b_min gt vdd_high)
let collapse_ok = (outc_high gt vdd_high) and (outc_end lt vdd_low) and (outc_b_end gt vdd_high)
let delays_ok = (delay_rise_ns gt 0) and (delay_fall_ns gt 0) and (delay_rise_ns lt 1000) and (delay_fall_ns lt 1000)
if delays_ok
  echo "delay_rise_ns = $&delay_rise_ns"
  echo "delay_fall_ns = $&delay_fall_ns"
  echo "skew_ns = $&skew_ns"
  echo "skew_b_ns = $&skew_b_ns"
else
  echo "delay_rise_ns = failed"
end
echo "static_na = $&static_na"
echo "out_low_without_vdd18 = $&absent_ok"
echo "out_low_after_collapse = $&collapse_ok"
.endc
.end
