* Calibration integrator: loop stability, ramps, saturated sign and reset

.include $ROOT/build/spice/stdcells.spice

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDD18 vdd18 0 {vlogic}
IBIAS vdd ibias dc 1u
RBIAS vdd ibias 1G
VREFSRC vref_src 0 {vdd/2}
RREF vref_src vref 100
VMBIAS vdd vdd_bias 0
VMINT vdd vdd_int 0
VMCMP vdd vdd_cmp 0
VMCMP18 vdd18 vdd18_cmp 0

* CONTROLS
* Reset is released at 4, 20, 36 and 52 us and closed again 12 us later.
VBIASON bias_on_src 0 {vdd}
RBIASON bias_on_src bias_on 1k
VBIASONB bias_on_b_src 0 0
RBIASONB bias_on_b_src bias_on_b 1k
VCALON cal_on_src 0 {vdd}
RCALON cal_on_src cal_on 1k
VCALONB cal_on_b_src 0 0
RCALONB cal_on_b_src cal_on_b 1k
VRST rst_src 0 dc 0 pwl(0 {vdd} 4u {vdd} 4.01u 0 16u 0 16.01u {vdd} 20u {vdd} 20.01u 0
+ 32u 0 32.01u {vdd} 36u {vdd} 36.01u 0 48u 0 48.01u {vdd} 52u {vdd} 52.01u 0
+ 64u 0 64.01u {vdd})
RRST rst_src rst 1k
VRSTB rst_b_src 0 dc {vdd} pwl(0 0 4u 0 4.01u {vdd} 16u {vdd} 16.01u 0 20u 0 20.01u {vdd}
+ 32u {vdd} 32.01u 0 36u 0 36.01u {vdd} 48u {vdd} 48.01u 0 52u 0 52.01u {vdd}
+ 64u {vdd} 64.01u 0)
RRSTB rst_b_src rst_b 1k
VEN18 en18_src 0 {vlogic}
REN18 en18_src en18 1k

* BLOCKS
XBIAS vdd_bias 0 ibias bias_on bias_on_b cal_on cal_on_b iref ibn_dac ibp_mir ib_int ib_cmp bias
XINT vdd_int 0 vref caln intout ib_int rst rst_b integrator
XCMP vdd_cmp vdd18_cmp 0 intout vref ib_cmp en18 comp comparator
XSYNC comp 0 0 vdd18 vdd18 comp_sync sky130_fd_sc_hd__buf_1

* Bias outputs that feed the DAC and the source mirror end at their usual node voltages.
VIREF iref 0 1.0
VIBN ibn_dac 0 1.0
VIBP ibp_mir 0 {vdd-1.2}

* CALIBRATION NODE
* The DAC difference current (in uA, positive sinks from CALN) with the compliance of a
* cascoded sink near VSS and of the source mirror near VDD. It keeps flowing while the
* reset is closed, as in calibration.
* The calibration switches of the DAC and the mirror with their cascode drains, and the
* top-level route from them to the integrator.
.param cal_switches = 0.8p cal_route = 100f
CSW_CALN caln 0 {cal_switches}
CW_CALN caln 0 {cal_route}
VDIFF diff 0 dc 0 pwl(0 1 16u 1 16.01u -1 32u -1 32.01u 20 48u 20 52u 20 52.01u -20)
BDAC caln 0 i = 1e-6 * v(diff) * (v(diff) > 0 ? tanh(max(v(caln), 0) / 0.2) : tanh(max({vdd} - v(caln), 0) / 0.2))

* LOOP BREAK
* Tian probe across the metal strap between CALN and the op-amp input. RDC closes the loop
* at DC only (its corner with Cint is 0.03 Hz), so an operating point can be had with the
* reset open. The loop is measured with the reset open and again with it closed, and the
* worse margin is the figure.
VPROBE xint.amp_inn caln dc 0 ac 0
IPROBE 0 xint.amp_inn dc 0 ac 0
RDC intout caln 1e12

.csparam supply = {vdd}
.csparam caln_load = {cal_switches + cal_route}

.control
set num_threads=1
save v(caln) v(intout) v(vref) v(xint.amp_inn) i(vprobe) i(vmbias) i(vmint) i(vmcmp) i(vmcmp18) v(comp) v(rst)

* LOOP GAIN, RESET OPEN
op
alter vprobe acmag = 1
ac dec 40 100 1g
let tv = -v(caln) / v(xint.amp_inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let current = -i(vprobe)
let ti = -current / (current + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac open_unity_hz when loop_db = 0 fall = 1
meas ac open_unity_deg find loop_deg at = open_unity_hz
meas ac open_gain_db find loop_db at = 1e3
let margin = 180 + open_unity_deg
let unity_mhz = open_unity_hz / 1e6
set margin_open = "$&margin"
set unity_open = "$&unity_mhz"
set gain_open = "$&open_gain_db"
alter iprobe acmag = 0

* LOOP GAIN, RESET CLOSED
alter vrst dc = $&supply
alter vrstb dc = 0
op
alter vprobe acmag = 1
ac dec 40 100 1g
let tv = -v(caln) / v(xint.amp_inn)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 100 1g
let current = -i(vprobe)
let ti = -current / (current + 1)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac closed_unity_hz when loop_db = 0 fall = 1
meas ac closed_unity_deg find loop_deg at = closed_unity_hz
meas ac closed_gain_db find loop_db at = 1e3
let margin_closed = 180 + closed_unity_deg
let margin_open = $margin_open
let phase_margin = (margin_open + margin_closed - abs(margin_open - margin_closed)) / 2
let closed_mhz = closed_unity_hz / 1e6
echo "phase_margin_deg = $&phase_margin"
echo "phase_margin_reset_open_deg = $margin_open"
echo "phase_margin_reset_closed_deg = $&margin_closed"
echo "unity_gain_reset_open_mhz = $unity_open"
echo "unity_gain_reset_closed_mhz = $&closed_mhz"
echo "loop_gain_1khz_reset_open_db = $gain_open"
echo "loop_gain_1khz_reset_closed_db = $&closed_gain_db"
alter iprobe acmag = 0
alter vrst dc = 0
alter vrstb dc = $&supply

* TRANSIENT
tran 5n 68u
meas tran int_reset_a avg i(vmint) from = 1u to = 4u
meas tran int_ramp_a avg i(vmint) from = 6u to = 14u
meas tran bias_a avg i(vmbias) from = 1u to = 4u
meas tran out_4 find v(intout) at = 4u
meas tran out_16 find v(intout) at = 16u
meas tran out_20 find v(intout) at = 20u
meas tran out_32 find v(intout) at = 32u
meas tran out_48 find v(intout) at = 48u
meas tran out_64 find v(intout) at = 64u
meas tran ref_48 find v(vref) at = 48u
meas tran ref_64 find v(vref) at = 64u
meas tran caln_52 find v(caln) at = 52u
meas tran ref_52 find v(vref) at = 52u
meas tran caln_68 find v(caln) at = 68u
meas tran ref_68 find v(vref) at = 68u
meas tran comp_48 find v(comp) at = 48u
meas tran comp_64 find v(comp) at = 64u

* OUTPUT DRIVE AT THE SWING LIMITS
* Whatever part of the 20 uA difference the output stage does not carry through Cint
* charges the CALN load, so the CALN slope where INTOUT passes 0.5 V from either rail gives it.
let caln_slope = deriv(v(caln))
let swing_high = supply - 0.5
meas tran high_at when v(intout) = $&swing_high rise = 1 from = 36u
meas tran low_at when v(intout) = 0.5 fall = 1 from = 52u
meas tran slope_high find caln_slope at = high_at
meas tran slope_low find caln_slope at = low_at

let ramp_pos = out_16 - out_4
let ramp_neg = out_32 - out_20
let sat_sign = (out_48 - ref_48 gt 0) and (out_64 - ref_64 lt 0)
let settle_pos = abs(caln_52 - ref_52) * 1000
let settle_neg = abs(caln_68 - ref_68) * 1000
let settle = (settle_pos + settle_neg + abs(settle_pos - settle_neg)) / 2

let comp_sign = (comp_48 gt 0.9) and (comp_64 lt 0.9)
let drive_source = 20 - 1e6 * caln_load * abs(slope_high)
let drive_sink = 20 - 1e6 * caln_load * abs(slope_low)

let int_supply = 1e6 * (int_reset_a + int_ramp_a + abs(int_reset_a - int_ramp_a)) / 2
let bias_supply = 1e6 * bias_a
echo "supply_ua = $&int_supply"
echo "bias_supply_ua = $&bias_supply"
echo "ramp_pos_v = $&ramp_pos"
echo "ramp_neg_v = $&ramp_neg"
echo "sat_sign_ok = $&sat_sign"
echo "reset_settle_mv = $&settle"
echo "sat_comp_ok = $&comp_sign"
echo "drive_source_ua = $&drive_source"
echo "drive_sink_ua = $&drive_sink"
.endc

.end
