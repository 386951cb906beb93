controller co-simulated with the power-on reset and the phase level shifters

.include $ROOT/build/spice/stdcells.spice
.include $ROOT/spice/controller.spice

* SUPPLIES
VDD vdd 0 pwl(0 0 5u {vdd})
VDD18 vdd18 0 pwl(0 0 5u {vlogic})

* POWER-ON RESET
xpor vdd18 0 por_n por

* STIMULUS
* 1 MHz clock and 5 ns edges through 1 kOhm, like every other input
Vclk clk_src 0 pulse(0 {vlogic} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Ven en_src 0 pwl(0 0 30u 0 30.005u {vlogic})
Ren en_src en 1k
* code 9, range 1
Vhigh high 0 pwl(0 0 5u {vlogic})
Rcode3 high code3 1k
Rcode2 code2 0 1k
Rcode1 code1 0 1k
Rcode0 high code0 1k
Rrange1 range1 0 1k
Rrange0 high range0 1k
* source weaker for the first two trials, stronger after
Vcomp comp_src 0 pwl(0 0 5u {vlogic} 90u {vlogic} 90.005u 0)
Rcomp comp_src comp 1k
Vcath cath_src 0 pwl(0 0 170u 0 170.005u {vlogic} 190u {vlogic} 190.005u 0)
Rcath cath_src ph_cath 1k
* the second anodic phase, at 250 us, is a lone one and must not pass
Vanod anod_src 0 pwl(0 0 200u 0 200.005u {vlogic} 220u {vlogic} 220.005u 0
+ 250u 0 250.005u {vlogic} 260u {vlogic} 260.005u 0)
Ranod anod_src ph_anod 1k

* CONTROLLER
xctl vdd18 0 clk por_n en code3 code2 code1 code0 range1 range0 ph_cath ph_anod comp
+ cal_done trim5 trim4 trim3 trim2 trim1 trim0 sel_a3 sel_a2 sel_a1 sel_a0
+ sel_b3 sel_b2 sel_b1 sel_b0 sel_c3 sel_c2 sel_c1 sel_c0 s_cath s_cal f_on m_on anod m_cal
+ half int_rst bias_on cal_on controller_io

* PHASE LEVEL SHIFTERS
xls_cath vdd vdd18 0 s_cath s_cath_5v s_cath_5v_b level_shifter
xls_anod vdd vdd18 0 anod anod_5v anod_5v_b level_shifter
* switch gates of the sink and source phases
Cgate1 s_cath_5v 0 0.5p
Cgate2 s_cath_5v_b 0 0.5p
Cgate3 anod_5v 0 0.5p
Cgate4 anod_5v_b 0 0.5p

.control
set num_threads=1
save vdd en cal_done por_n s_cath anod s_cath_5v anod_5v trim5 trim4 trim3 trim2 trim1 trim0 sel_a3 sel_a0 sel_b0 sel_c0
tran 20n 300u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_por when v(por_n)=0.9 rise=1
meas tran t_done when v(cal_done)=0.9 rise=1
meas tran cath_on find v(s_cath_5v) at=180u
meas tran anod_on find v(anod_5v) at=210u
meas tran cath_gap find v(s_cath_5v) at=195u
meas tran anod_lone max v(anod_5v) from=250u to=262u
meas tran cath_before max v(s_cath_5v) from=10u to=165u
meas tran sel_a3_pulse find v(sel_a3) at=180u
meas tran sel_b0_pulse find v(sel_b0) at=180u
meas tran sel_c0_pulse find v(sel_c0) at=180u
let trim_code = 32 * (v(trim5) gt 0.9) + 16 * (v(trim4) gt 0.9) + 8 * (v(trim3) gt 0.9)
+ + 4 * (v(trim2) gt 0.9) + 2 * (v(trim1) gt 0.9) + (v(trim0) gt 0.9)
meas tran trim_end find trim_code at=280u
let cal_done_us = (t_done - t_en) * 1e6
let por_release_us = t_por * 1e6
echo "cal_done_us = $&cal_done_us"
echo "por_release_us = $&por_release_us"
echo "trim_code = $&trim_end"
meas tran vdd_level find v(vdd) at=180u
let vhigh = 0.9 * vdd_level
let ok = (cal_done_us gt 120) and (cal_done_us lt 135) and (trim_end eq 48)
let ok = ok and (cath_on gt vhigh) and (anod_on gt vhigh) and (cath_gap lt 0.5)
let ok = ok and (anod_lone lt 0.5) and (cath_before lt 0.5)
let ok = ok and (sel_a3_pulse gt 0.9) and (sel_b0_pulse gt 0.9) and (sel_c0_pulse lt 0.9)
if ok
  echo "cosim_ok = 1"
else
  echo "cosim_ok = failed"
end
.endc
.end
