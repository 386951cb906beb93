# CLOCKS
create_clock -name clk -period 1000 [get_ports clk]

# The phase enables clock the pulse state on both edges. They arrive through the glitch
# filters, which pass no pulse or gap of 30 ns or less and change a width by at most 5 ns,
# so each enable is timed as a clock 25 ns high and 25 ns low. Real phases and gaps last
# microseconds.
create_clock -name ph_cath -period 50 -waveform {0 25} [get_ports ph_cath]
create_clock -name ph_anod -period 50 -waveform {0 25} [get_ports ph_anod]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# Outputs go to the 1.8 V inputs of the level shifters or to the host.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# HOST INPUTS
# The host launches RANGE on CLK and holds it through a calibration.
set_input_delay -clock clk -max 500 [get_ports {rng[*]}]
set_input_delay -clock clk -min 0 [get_ports {rng[*]}]

# CODE may change as late as the host's own PH_CATH edge. The filter passes that edge more
# than 30 ns later, because it can't tell a pulse from a 30 ns glitch any sooner. CODE is
# then held until the falling edge has arrived.
set_input_delay -clock ph_cath -max 25 [get_ports {code[*]}]
set_input_delay -clock ph_cath -clock_fall -min 0 -add_delay [get_ports {code[*]}]

# ASYNCHRONOUS INPUTS
# EN, COMP, the phase-timer cuts and POR_N change at any time. The delay of 0 bounds only
# their on-chip paths to one CLK period.
set async_inputs [get_ports {en comp cut_cath cut_anod por_n}]
set_input_delay -clock clk 0 $async_inputs

# No hold or removal check from the asynchronous inputs. EN and COMP enter two-flop
# synchronisers. At the release of POR_N every flop it clears holds its reset value, except
# the synchroniser first stages and INT_RST, which goes to its idle value 1 a cycle early or
# late. The cuts set CUT_HOLD at once, and when a cut falls CUT_HOLD either stays set or is
# already being released, so a late removal only moves the release by one cycle. Raw EN
# gates the opening of a pulse, and a fall at a PH_CATH edge either opens it or not.
set_false_path -hold -from $async_inputs

# OUTPUTS
# The host reads CAL_DONE and TRIM on its next CLK edge, and the analog switches and level
# shifters get the second half of the cycle.
set clock_outputs [get_ports {cal_done trim[*] bias_on cal_on half int_rst s_cal m_cal}]
set_output_delay -clock clk -max 500 $clock_outputs
set_output_delay -clock clk -min 0 $clock_outputs

# The phase switches and leg selects follow the enable edges, so they are timed from every
# edge of either enable.
set phase_outputs [get_ports {s_cath anod f_on m_on sel_a[*] sel_b[*] sel_c[*]}]
foreach enable {ph_cath ph_anod} {
    set_output_delay -clock $enable 0 -add_delay $phase_outputs
    set_output_delay -clock $enable -clock_fall 0 -add_delay $phase_outputs
}

# Each enable edge must reach the phase outputs within 10 ns, a fifth of the 50 ns by which
# the two phase paths may differ. The 25 ns half period alone would allow more.
set_max_delay 10 -from [get_clocks {ph_cath ph_anod}] -to $phase_outputs

# CLOCK CROSSINGS
# CLK, PH_CATH and PH_ANOD are asynchronous to each other. No crossing is cut: each keeps a
# bound of 20 ns, less than the shortest phase or gap that reaches the pulse state, so that
# it settles before the next event on either side. Only the hold checks between the clocks
# are removed.
set crossing_bound 20

# Pulse state into CLK. PULSE_OPEN is the XOR of a PH_CATH and a PH_ANOD toggle, which never
# flip together, and enters the BUSY synchroniser. The bound keeps it well inside one cycle.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks {ph_cath ph_anod}] \
    -to [get_clocks clk]
set_false_path -hold -from [get_clocks {ph_cath ph_anod}] -to [get_clocks clk]

# CLK into the pulse state. ARMED and raw EN gate the opening toggle, and PULSE_CLEAR_N from
# the reset synchroniser and CUT_HOLD clears the pulse flops. ARMED rises with CAL_DONE,
# before the host starts a phase, and falls with EN already low or while a cut holds the
# pulse state cleared. PULSE_CLEAR_N is released while every pulse flop holds its cleared
# value and no pulse can open, so a release inside the recovery window changes nothing.
# The calibration selects that CLK drives onto the phase outputs get the same bound.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk] \
    -to [get_clocks {ph_cath ph_anod}]
set_false_path -hold -from [get_clocks clk] -to [get_clocks {ph_cath ph_anod}]

# Between the two enables. A toggle set on one enable is read on the other at least one
# phase or gap later (zero gap: the PH_ANOD rise reads only the open pulse, set at the
# PH_CATH rise). The host never moves both enables at once, so there is no hold race.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ph_cath] \
    -to [get_clocks ph_anod]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ph_anod] \
    -to [get_clocks ph_cath]
set_false_path -hold -from [get_clocks ph_cath] -to [get_clocks ph_anod]
set_false_path -hold -from [get_clocks ph_anod] -to [get_clocks ph_cath]
