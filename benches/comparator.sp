* Calibration comparator: decision time, supply current and disable

.include $ROOT/build/spice/stdcells.spice

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDD18 vdd18 0 {vlogic}
IBIAS vdd ibias dc 1u
RBIAS vdd ibias 1G
VREFSRC vref_src 0 {vdd/2}
RREF vref_src vref 100
VMBIAS vdd vdd_bias 0
VMCMP vdd vdd_cmp 0
VMCMP18 vdd18 vdd18_cmp 0
VMIB ib_cmp ib_cmp_in 0

* CONTROLS
VBIASON bias_on_src 0 {vdd}
RBIASON bias_on_src bias_on 1k
VBIASONB bias_on_b_src 0 0
RBIASONB bias_on_b_src bias_on_b 1k
VCALON cal_on_src 0 {vdd}
RCALON cal_on_src cal_on 1k
VCALONB cal_on_b_src 0 0
RCALONB cal_on_b_src cal_on_b 1k
* Enabled until 14 us, then disabled with the input above INN.
VEN18 en18_src 0 pwl(0 {vlogic} 14u {vlogic} 14.01u 0)
REN18 en18_src en18 1k

* INPUT
* From 0.5 V below INN to 50 mV above it at 2 us, to 0.5 V above at 6 us and to 50 mV
* below at 8 us; 50 mV above again from 12 us.
.param low = {vdd/2 - 0.5} high = {vdd/2 + 0.5} over = {vdd/2 + 0.05} under = {vdd/2 - 0.05}
VINP inp_src 0 dc {vdd/2} pwl(0 {low} 2u {low} 2.01u {over} 6u {over} 6.01u {high} 8u {high}
+ 8.01u {under} 12u {under} 12.01u {over})
RINP inp_src inp 1k

* BLOCKS
XBIAS vdd_bias 0 ibias bias_on bias_on_b cal_on cal_on_b iref ibn_dac ibp_mir ib_int ib_cmp bias
XCMP vdd_cmp vdd18_cmp 0 inp vref ib_cmp_in en18 out comparator
XSYNC out 0 0 vdd18 vdd18 out_sync sky130_fd_sc_hd__buf_1

* Bias outputs not under test end at their usual node voltages.
VIREF iref 0 1.0
VIBN ibn_dac 0 1.0
VIBP ibp_mir 0 {vdd-1.2}
VIBINT ib_int 0 0.9

.csparam half = {vdd/2}
.csparam logic_half = {vlogic/2}

.control
set num_threads=1
save v(inp) v(out) i(vmcmp) i(vmcmp18) i(vmib)

* TRIP POINT AND SUPPLY THERE
* The output stage draws most while the second stage sits between the rails, within a
* few microvolts of the trip point, so a fine sweep follows the coarse one.
let sweep_from = half - 0.03
let sweep_to = half + 0.03
dc vinp $&sweep_from $&sweep_to 500u
meas dc coarse_at when v(out) = $&logic_half cross = 1
let fine_from = coarse_at - 600u
let fine_to = coarse_at + 600u
dc vinp $&fine_from $&fine_to 5u
meas dc trip_at when v(out) = $&logic_half cross = 1
let offset = (trip_at - half) * 1000
echo "offset_mv = $&offset"
let supply = 1e6 * (i(vmcmp) + i(vmcmp18) + i(vmib))
let trip_supply = vecmax(supply)

* DECISIONS
tran 2n 16u
meas tran rise_at when v(out) = $&logic_half rise = 1 from = 2u
meas tran fall_at when v(out) = $&logic_half fall = 1 from = 8u
meas tran cmp_a avg i(vmcmp) from = 4u to = 6u
meas tran cmp18_a avg i(vmcmp18) from = 4u to = 6u
meas tran ib_a avg i(vmib) from = 4u to = 6u
meas tran off_out find v(out) at = 16u
meas tran off18_a avg i(vmcmp18) from = 15u to = 16u
let rise_us = (rise_at - 2.01e-6) * 1e6
let fall_us = (fall_at - 8.01e-6) * 1e6
let decision = (rise_us + fall_us + abs(rise_us - fall_us)) / 2
let decided_supply = 1e6 * (cmp_a + cmp18_a + ib_a)
let supply_max = (decided_supply + dc2.trip_supply + abs(decided_supply - dc2.trip_supply)) / 2
let off18_na = off18_a * 1e9

echo "decision_rise_us = $&rise_us"
echo "decision_fall_us = $&fall_us"
echo "decision_us = $&decision"
echo "supply_decided_ua = $&decided_supply"
echo "supply_trip_ua = $&dc2.trip_supply"
echo "supply_ua = $&supply_max"
echo "disabled_out_v = $&off_out"
echo "disabled_vdd18_na = $&off18_na"
.endc

.end
