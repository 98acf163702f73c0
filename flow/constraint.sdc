# ----------------------------------------------------------------------
# constraint.sdc  clocks and I/O timing of luazi_ctrl (ps, fF)
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- clocks
set refo_period 4000
set pre_period  500

create_clock -name refo -period $refo_period [get_ports clk]
create_clock -name pre  -period $pre_period  [get_ports pre]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]
set_clock_transition 20 [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- register bus
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs
set_input_delay -clock refo -max [expr 0.40 * $refo_period] $bus_inputs
set_input_delay -clock refo -min 0 $bus_inputs
set_output_delay -clock refo -max [expr 0.25 * $refo_period] [get_ports {bus_rdata[*]}]
set_output_delay -clock refo -min 0 [get_ports {bus_rdata[*]}]

# ---------------------------------------------------------------- analog controls
# Each control line runs to transistor gates in the analog blocks, which
# must see it settled well inside the reference cycle.
set controls [get_ports {en band[*] trim[*] hold hsel[*] fup fdn ssen locked}]
set_output_delay -clock refo -max [expr 0.25 * $refo_period] $controls
set_output_delay -clock refo -min 0 $controls

# NUP, NDN and OFS act during PULSE and CEN at the comparator's strobe, all
# just after mid-cycle in the cycle they are launched, so they must settle
# within the first 45% of the cycle.
set nudge_controls [get_ports {ofs[*] cen nup ndn}]
set_output_delay -clock refo -max [expr 0.55 * $refo_period] $nudge_controls
set_output_delay -clock refo -min 0 $nudge_controls
set_load 4 [all_outputs]

# ---------------------------------------------------------------- comparator
# COMP is decided in the hold half-period, about 2 ns before REFO rises.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports comp]
set_input_delay -clock refo -max [expr 0.50 * $refo_period] [get_ports comp]
set_input_delay -clock refo -min 0 [get_ports comp]

# ---------------------------------------------------------------- reset
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_input_delay -clock refo -max [expr 0.40 * $refo_period] [get_ports rst_n]
set_input_delay -clock refo -min 0 [get_ports rst_n]

# rst_n clears the PRE domain's reset synchroniser with no relation to
# PRE, so only a bound of one reference cycle is kept on its release.
set_max_delay -ignore_clock_latency $refo_period -from [get_ports rst_n] -to [get_clocks pre]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks pre]

# ---------------------------------------------------------------- crossing
# The Gray count reaches the REFO synchroniser asynchronously. Its bits
# must arrive within one PRE period of each other, so that a sample is
# never more than one count off, hence the bound in place of a false path.
set_max_delay -ignore_clock_latency $pre_period -from [get_clocks pre] -to [get_clocks refo]
set_false_path -hold -from [get_clocks pre] -to [get_clocks refo]
