# ----------------------------------------------------------------------------
# wimtoc_ctrl.sdc: clocks and crossings of the Wimtoc controller (ps, fF)
# ----------------------------------------------------------------------------

current_design wimtoc_ctrl

# ---------------------------------------------------------------- clocks
# fb_clk is fastest during the band search: the ring's 6.02 GHz at the fast corner over
# N = 8. d2 is that ring over two, and clocks the window counters' first stages.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
create_clock -name fb_clk  -period 1328 [get_ports fb_clk]
create_clock -name d2      -period 332  [get_ports d2]

# ---------------------------------------------------------------- on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  800 -clock ref_clk $register_inputs
set_output_delay 800 -clock ref_clk [get_ports {reg_rdata[*]}]

# ---------------------------------------------------------------- asynchronous pins
# rst_n, standby and nsel are synchronised, up and dn timed by the analog core, oe gates ck_oe
set_false_path -from [get_ports {rst_n standby oe nsel[*] up dn}]

# ---------------------------------------------------------------- crossings
# Gray count, lock and lor cross through two flip-flops, the pump hold through a reset synchroniser
set_clock_groups -asynchronous -group fb_clk -group {ref_clk d2}

# Counts are read after their window has shut, a phase hit clears lock through a reset synchroniser
set_false_path -from [get_clocks d2] -to [get_clocks ref_clk]

# Counter clears rise only while the gate is shut, and go stops the ring asynchronously
set_false_path -from [get_clocks ref_clk] -to [get_cells {counters.counter_?.count?0?* ring_domain.*}]

# ---------------------------------------------------------------- window path
# At lock the divider edge meets the reference edge, and the rising d2 edge behind it comes
# div_prog's latency earlier. The falling d2 edge that samples a window boundary follows
# half a d2 period after that, 177 ps after ref_clk at N = 16 (ring 4.0 GHz) with the slow
# divider's 73 ps. The falling edge before it, 323 ps ahead of ref_clk, bounds hold.
set d2_period_lock  500
set divider_latency 73
set window_setup    [expr {$d2_period_lock / 2 - $divider_latency}]
set window_hold     [expr {$window_setup - $d2_period_lock}]
set window_pins     [get_pins {counters.first*/D}]
set_max_delay $window_setup -from [get_clocks ref_clk] -to $window_pins
set_min_delay $window_hold  -from [get_clocks ref_clk] -to $window_pins
