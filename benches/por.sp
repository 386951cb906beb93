* por: release level on a 1 ms and a 5 us VDD18 ramp, a supply dip, and the lowest supply of a kit flop
.include $ROOT/build/spice/stdcells.spice

* 1 MS RAMP, THEN A DIP TO 0.3 V AND A 0.5 MS RECOVERY
Vslow VS 0 PWL(0 0 1m {vlogic} 1.5m {vlogic} 1.51m 0.3 1.53m 0.3 2.03m {vlogic} 2.3m {vlogic})
xslow VS 0 PS por
xload_slow PS 0 0 VS VS PS_BUF sky130_fd_sc_hd__buf_1
Bhalf_slow HS 0 V = v(ps) - 0.5 * v(vs)

* 5 US RAMP
Vfast VF 0 PWL(0 0 5u {vlogic})
xfast VF 0 PF por
xload_fast PF 0 0 VF VF PF_BUF sky130_fd_sc_hd__buf_1
Bhalf_fast HF 0 V = v(pf) - 0.5 * v(vf)

* KIT FLOP ON A STEPPED SUPPLY
* The stimulus follows the supply, through kit buffers on the same supply.
Vflop SUP 0 1.2
Vreset_unit RESET_UNIT 0 PWL(0 0 2u 0 2.01u 1)
Vdata_unit DATA_UNIT 0 PWL(0 0 3u 0 3.01u 1 8u 1 8.01u 0 13u 0 13.01u 1)
Vclock_unit CLOCK_UNIT 0 PWL(0 0 5u 0 5.01u 1 7u 1 7.01u 0 10u 0 10.01u 1 12u 1 12.01u 0)
Breset RESET_S 0 V = v(sup) * v(reset_unit)
Bdata DATA_S 0 V = v(sup) * v(data_unit)
Bclock CLOCK_S 0 V = v(sup) * v(clock_unit)
xdrive_reset RESET_S 0 0 SUP SUP RESET_N sky130_fd_sc_hd__buf_1
xdrive_data DATA_S 0 0 SUP SUP DATA sky130_fd_sc_hd__buf_1
xdrive_clock CLOCK_S 0 0 SUP SUP CLOCK sky130_fd_sc_hd__buf_1
xflop CLOCK DATA RESET_N 0 0 SUP SUP Q sky130_fd_sc_hd__dfrtp_1
xload_q Q 0 0 SUP SUP Q_BUF sky130_fd_sc_hd__buf_1

* The flop's internal nodes switch within one step of the default control: gear and trtol=1 keep them.
.option method=gear trtol=1
.csparam supply={vlogic}

.control
set num_threads=1
save vs ps hs vf pf hf vslow#branch sup q

* Results live in the constant plot, so that every later analysis sees them.
let release_v = -1
let dip_release_v = -1
let fast_release_us = -1
let fast_relapse = 1
let idd_na = -1
let held_in_dip = 0
let level = 1.2
let flop_min_v = -1
let failed = 0

* RAMPS AND DIP
tran 0.1u 2.3m 0 1u
meas tran t_release when v(hs)=0 rise=last from=0 to=1.5m
meas tran t_dip_release when v(hs)=0 rise=last from=1.53m to=2.3m
meas tran t_fast_release when v(hf)=0 rise=1 from=1u to=1m
meas tran ps_before_dip find v(ps) at=1.5m
meas tran hs_in_dip max v(hs) from=1.6m to=1.7m
meas tran idd avg i(vslow) from=1.4m to=1.5m
meas tran vs_release find v(vs) at=$&t_release
meas tran vs_dip_release find v(vs) at=$&t_dip_release
let release_from = t_fast_release + 1u
meas tran hf_after min v(hf) from=$&release_from to=1m
let release_v = vs_release
let dip_release_v = vs_dip_release
let fast_release_us = t_fast_release * 1e6
let fast_relapse = hf_after lt 0
let idd_na = -idd * 1e9
let held_in_dip = (ps_before_dip gt 0.9 * supply) and (hs_in_dip lt 0) and (t_dip_release gt 1.53m)
if (release_v lt 0) or (fast_release_us lt 0) or (held_in_dip eq 0) or (fast_relapse eq 1)
  echo "por: POR_N not released once on each ramp, or not held through the dip"
  quit 1
end

* FLOP SUPPLY SWEEP
* The supply steps down from 1.2 V; the lowest level above the first failure is kept.
while (level gt 0.29) and (failed eq 0)
  alter vflop = $&level
  tran 1n 15u 0 1n
  meas tran q_reset find v(q) at=1.9u
  meas tran q_one find v(q) at=9.5u
  meas tran q_zero find v(q) at=14.5u
  if (q_reset lt 0.1 * level) and (q_one gt 0.9 * level) and (q_zero lt 0.1 * level)
    let flop_min_v = level
  else
    let failed = 1
  end
  let level = level - 0.02
end
if (flop_min_v lt 0) or (failed eq 0)
  echo "por: the flop sweep found no working level or no failing one"
  quit 1
end
let release_margin_v = release_v - flop_min_v

echo "release_v = $&release_v"
echo "flop_min_v = $&flop_min_v"
echo "release_margin_v = $&release_margin_v"
echo "dip_release_v = $&dip_release_v"
echo "fast_release_us = $&fast_release_us"
echo "idd_na = $&idd_na"
.endc
.end
