* deglitch: glitches on both levels and edges, clean-edge delays, shortest pulse passed
.include $ROOT/build/spice/stdcells.spice

.param tr=10n tg=2n

Vvdd18 VDD18 0 {vlogic}

* GLITCH SCHEDULE
* High glitches of 5, 10, 20 and 30 ns in a low level, a rising edge with a 20 ns low bounce,
* the same glitches inverted in the high level, a falling edge with a 20 ns high bounce.
* Then a clean 1 us pulse, a 150 ns pulse and a 150 ns gap, which must pass, and bounces
* of 5, 10 and 30 ns at further edges.
Vin INS 0 PWL(0 0
+ 0.5u 0 {0.5u+tg} {vlogic} {0.5u+5n} {vlogic} {0.5u+5n+tg} 0
+ 0.8u 0 {0.8u+tg} {vlogic} {0.8u+10n} {vlogic} {0.8u+10n+tg} 0
+ 1.1u 0 {1.1u+tg} {vlogic} {1.1u+20n} {vlogic} {1.1u+20n+tg} 0
+ 1.4u 0 {1.4u+tg} {vlogic} {1.4u+30n} {vlogic} {1.4u+30n+tg} 0
+ 2u 0 {2u+tr} {vlogic} 2.04u {vlogic} {2.04u+tg} 0 {2.04u+20n} 0 {2.04u+20n+tg} {vlogic}
+ 2.5u {vlogic} {2.5u+tg} 0 {2.5u+5n} 0 {2.5u+5n+tg} {vlogic}
+ 2.8u {vlogic} {2.8u+tg} 0 {2.8u+10n} 0 {2.8u+10n+tg} {vlogic}
+ 3.1u {vlogic} {3.1u+tg} 0 {3.1u+20n} 0 {3.1u+20n+tg} {vlogic}
+ 3.4u {vlogic} {3.4u+tg} 0 {3.4u+30n} 0 {3.4u+30n+tg} {vlogic}
+ 4u {vlogic} {4u+tr} 0 4.04u 0 {4.04u+tg} {vlogic} {4.04u+20n} {vlogic} {4.04u+20n+tg} 0
+ 5u 0 {5u+tr} {vlogic} 6u {vlogic} {6u+tr} 0
+ 7u 0 {7u+tr} {vlogic} 7.15u {vlogic} {7.15u+tr} 0
+ 8u 0 {8u+tr} {vlogic} 9u {vlogic} {9u+tr} 0 9.15u 0 {9.15u+tr} {vlogic} 10u {vlogic} {10u+tr} 0
+ 11u 0 {11u+tr} {vlogic} 11.03u {vlogic} {11.03u+tg} 0 {11.03u+5n} 0 {11.03u+5n+tg} {vlogic}
+ 12u {vlogic} {12u+tr} 0 12.03u 0 {12.03u+tg} {vlogic} {12.03u+5n} {vlogic} {12.03u+5n+tg} 0
+ 13u 0 {13u+tr} {vlogic} 13.03u {vlogic} {13.03u+tg} 0 {13.03u+10n} 0 {13.03u+10n+tg} {vlogic}
+ 14u {vlogic} {14u+tr} 0 14.03u 0 {14.03u+tg} {vlogic} {14.03u+10n} {vlogic} {14.03u+10n+tg} 0
+ 15u 0 {15u+tr} {vlogic} 15.03u {vlogic} {15.03u+tg} 0 {15.03u+30n} 0 {15.03u+30n+tg} {vlogic}
+ 16u {vlogic} {16u+tr} 0 16.03u 0 {16.03u+tg} {vlogic} {16.03u+30n} {vlogic} {16.03u+30n+tg} 0)
Rin INS IN 1k
xdut VDD18 0 IN OUT deglitch
* Edges are taken after a kit buffer, as in the controller, because its threshold
* on the filter's slow output edge is part of the width error.
xload OUT 0 0 VDD18 VDD18 OUT_BUF sky130_fd_sc_hd__buf_1

* PULSE WIDTH SWEEP, 40 TO 150 NS IN 10 NS STEPS
Vsweep SWEEPS 0 PWL(0 0
+ 1u 0 {1u+tr} {vlogic} {1u+40n} {vlogic} {1u+40n+tr} 0
+ 2u 0 {2u+tr} {vlogic} {2u+50n} {vlogic} {2u+50n+tr} 0
+ 3u 0 {3u+tr} {vlogic} {3u+60n} {vlogic} {3u+60n+tr} 0
+ 4u 0 {4u+tr} {vlogic} {4u+70n} {vlogic} {4u+70n+tr} 0
+ 5u 0 {5u+tr} {vlogic} {5u+80n} {vlogic} {5u+80n+tr} 0
+ 6u 0 {6u+tr} {vlogic} {6u+90n} {vlogic} {6u+90n+tr} 0
+ 7u 0 {7u+tr} {vlogic} {7u+100n} {vlogic} {7u+100n+tr} 0
+ 8u 0 {8u+tr} {vlogic} {8u+110n} {vlogic} {8u+110n+tr} 0
+ 9u 0 {9u+tr} {vlogic} {9u+120n} {vlogic} {9u+120n+tr} 0
+ 10u 0 {10u+tr} {vlogic} {10u+130n} {vlogic} {10u+130n+tr} 0
+ 11u 0 {11u+tr} {vlogic} {11u+140n} {vlogic} {11u+140n+tr} 0
+ 12u 0 {12u+tr} {vlogic} {12u+150n} {vlogic} {12u+150n+tr} 0)
Rsweep SWEEPS SWEEP 1k
xsweep VDD18 0 SWEEP SWEEP_OUT deglitch
xload_sweep SWEEP_OUT 0 0 VDD18 VDD18 SWEEP_BUF sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd18) v(in) v(out_buf) v(sweep) v(sweep_buf) i(vvdd18)
tran 0.1n 17u 0 0.5n
meas tran idd avg i(vvdd18) from=16.5u to=17u
let idd_na = -idd * 1e9
echo "idd_na = $&idd_na"
wrdata deglitch.txt v(vdd18) v(in) v(out_buf) v(sweep) v(sweep_buf)
.endc
.end
