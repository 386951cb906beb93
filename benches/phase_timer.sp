* phase_timer: 100 us phases with no cut, restart after a zero and a 2 us gap, a held phase cut at t_max
.include $ROOT/build/spice/stdcells.spice

.param tr=10n

Vvdd VDD 0 {vdd}
Vvdd18 VDD18 0 {vlogic}

* PHASES
* 100 us phases at 10 us, then at once again (zero gap), then after 2 us; a held phase
* from 400 us to 1200 us; a last 100 us phase at 1300 us, after the cut.
Vin INS 0 PWL(0 0
+ 10u 0 {10u+tr} {vlogic} 110u {vlogic} {110u+tr} 0 {110u+2*tr} {vlogic}
+ {210u+2*tr} {vlogic} {210u+3*tr} 0 {212u+3*tr} 0 {212u+4*tr} {vlogic} {312u+4*tr} {vlogic} {312u+5*tr} 0
+ 400u 0 {400u+tr} {vlogic} 1200u {vlogic} {1200u+tr} 0
+ 1300u 0 {1300u+tr} {vlogic} 1400u {vlogic} {1400u+tr} 0)
Rin INS IN 1k
xdut VDD VDD18 0 IN OUT phase_timer
xload OUT 0 0 VDD18 VDD18 OUT_BUF sky130_fd_sc_hd__buf_1

.csparam half={vlogic/2}

.control
set num_threads=1
save v(in) v(out) i(vvdd18) i(vvdd)
tran 10n 1450u 0 20n

* CUTS ON THE 100 US PHASES
meas tran out_first max v(out) from=10u to=111u
meas tran out_zero_gap max v(out) from=111u to=211u
meas tran out_short_gap max v(out) from=213u to=313u
meas tran out_after_cut max v(out) from=1300u to=1401u
let false_cut = (out_first gt half) + (out_zero_gap gt half) + (out_short_gap gt half) + (out_after_cut gt half)

* HELD PHASE
let t_cut = -1
let t_release = -1
meas tran out_before_hold max v(out) from=320u to=399u
meas tran t_cut_found when v(out)=$&half rise=1 from=400u to=1200u
meas tran t_release_found when v(out)=$&half fall=1 from=1200u to=1300u
let t_cut = t_cut_found
let t_release = t_release_found
if (t_cut lt 0) or (t_release lt 0) or (out_before_hold gt half)
  echo "phase_timer: the held phase was not cut, or OUT did not fall after it"
  quit 1
end
let t_max_us = (t_cut - 400.005e-6) * 1e6
let reset_us = (t_release - 1200.005e-6) * 1e6

* SUPPLY CURRENT
meas tran idd18_low avg i(vvdd18) from=350u to=399u
meas tran idd18_high avg i(vvdd18) from=1100u to=1199u
meas tran idd_high avg i(vvdd) from=1100u to=1199u
let idd_low_na = -idd18_low * 1e9
let idd_high_na = -(idd18_high + idd_high) * 1e9

echo "false_cut = $&false_cut"
echo "t_max_us = $&t_max_us"
echo "reset_us = $&reset_us"
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
.endc
.end
