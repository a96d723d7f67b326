# times in ps and loads in fF, the units of the asap7 Liberty

# clocks
# every clock runs at the reference's 250 MHz. Each waveform puts the earliest rise of that clock
# after the ref edge, and the inter-clock uncertainties below add the rest of its range.
set period 4000.0

create_clock -name ref_clk -period $period -waveform {0 2000} [get_ports ref_clk]

# ckr is ref retimed by the ring: its first edge after ref plus the retime flop's clock to q. The
# lag runs from the clock to q at ff, 27.35 ps, to one 4 GHz period plus the clock to q at ss,
# 58.11 ps, so 309 ps. When ref falls in the flop's aperture q resolves within 127.4 ps at ss,
# inside that bound. Figures from the blocks bench on the schematic (clk_to_q_ps and resolve_ps,
# runs blocks_ff and blocks_ss on commit 1d2d49b, whose circuits are those of beda599; the CI run
# on beda599 gave 39.2, 58.1 and 27.4 ps at tt, ss and ff).
set ckr_early 27.0
set ckr_late 309.0
create_clock -name ckr -period $period -waveform [list $ckr_early [expr {$ckr_early + 2000}]] [get_ports ckr]

# done follows fb through the stop chain. It comes earliest at ff with fb on ref (405 ps at code 0
# with fb 4.5 ps after ref) and latest at ss at the top code (1.406 ns, 1.411 ns at doubled wire
# load), so the late bound keeps about 190 ps in hand. It falls when the tdc is cleared on the
# falling ref edge. Figures from the tdc bench on the schematic of the 64-step plane (done_ns and the
# conversion log of tdc_report.txt, runs tdc_ff and tdc_ss on commit 75cf2d8).
set done_early 400.0
set done_late 1600.0
create_clock -name done -period $period -waveform [list $done_early 2000] [get_ports done]

# in lock fb rises inside the tdc window after ref, 0 to 650 ps (top threshold 642.8 ps at ss in
# run tdc_ss). fb falls four or more dco periods after it rises, 667 ps at 6 GHz.
set fb_late 650.0
set fb_high 667.0
create_clock -name fb -period $period -waveform [list 0 $fb_high] [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# lag ranges between clocks
set_clock_uncertainty -setup [expr {$ckr_late - $ckr_early}] -from [get_clocks ckr] -to [get_clocks ref_clk]
set_clock_uncertainty -hold [expr {$ckr_late - $ckr_early}] -from [get_clocks ref_clk] -to [get_clocks ckr]
set_clock_uncertainty -setup [expr {$done_late - $done_early + 0.0}] -from [get_clocks done] -to [get_clocks ckr]
set_clock_uncertainty -hold [expr {$ckr_late - $ckr_early}] -from [get_clocks done] -to [get_clocks ckr]
set_clock_uncertainty -setup [expr {$ckr_late - $ckr_early}] -from [get_clocks ckr] -to [get_clocks fb]
set_clock_uncertainty -hold $fb_late -from [get_clocks ckr] -to [get_clocks fb]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# tdc word
# done is made at the end of the stop chain after the comparators, so q is settled when done rises
# (input delay of one period on the same edge). q is cleared on the falling ref edge, at least
# 300 ps after done.
set_input_delay -clock done -max $period [get_ports {q[*]}]
set_input_delay -clock done -min 300.0 [get_ports {q[*]}]

# register port and status pins, against host flops on ref_clk that leave 40% of the cycle
set host_inputs [get_ports {reg_sel reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max 1600.0 $host_inputs
set_input_delay -clock ref_clk -min 50.0 $host_inputs
set_output_delay -clock ref_clk -max 1600.0 [get_ports {reg_rdata[*] locked lol cal_err}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*] locked lol cal_err}]

# ring controls
# band and fine move the ring as soon as they switch. A budget of 1 ns after ckr keeps three
# quarters of the cycle at the new code, ahead of the next conversion.
set ring_codes [get_ports {band[*] fine[*]}]
set_output_delay -clock ckr -max [expr {$period - 1000.0}] $ring_codes
set_output_delay -clock ckr -min 0.0 $ring_codes
set_output_delay -clock ref_clk -max [expr {$period - 1000.0}] [get_ports dco_en]
set_output_delay -clock ref_clk -min 0.0 [get_ports dco_en]

# divider controls
# the divider takes p and ext at the end of a division, 8 or more ring periods after fb rises and
# so 4 or more after it falls. Half of that at 6 GHz, 333 ps after the falling fb, is the budget.
set divider_codes [get_ports {p[*] ext}]
set_output_delay -clock fb -clock_fall -max [expr {$period - 333.0}] $divider_codes
set_output_delay -clock fb -clock_fall -min 0.0 $divider_codes
# the restart takes the ring's phase from its third conversion, not from the release time, so
# div_rst gets the same loose budget as the ring codes
set_output_delay -clock ckr -max [expr {$period - 1000.0}] [get_ports div_rst]
set_output_delay -clock ckr -min 0.0 [get_ports div_rst]

# asynchronous inputs
# rst_n is asserted asynchronously and released through the two flops of ref_reset. standby goes
# only to its two-flop synchroniser.
set_input_delay -clock ref_clk 0.0 [get_ports {rst_n standby}]
set_false_path -from [get_ports {rst_n standby}]

proc first_stages {pattern} {
  set found {}
  foreach cell [get_cells $pattern] {
    if {[regexp {\\?\[0\\?\]} [get_full_name $cell]]} {
      lappend found $cell
    }
  }
  return $found
}

# two-flop synchronisers from ckr to ref: ring activity toggle, locked, loss-of-lock toggle
set_false_path -from [get_clocks ckr] -to [first_stages {*_synchroniser.stages*}]

# count window, two-flop synchroniser on fb
set_false_path -from [get_clocks ref_clk] -to [first_stages {fb_counter.window_sync*}]

# the counter's clear is asynchronous from ref and released while the window is low, so the
# counter holds 0 across the release
set_false_path -from [get_clocks ref_clk] -to [get_pins {fb_counter.*/SETN fb_counter.*/RESETN}]

# the count is read 6 reference cycles after the window closes, once it has been still for two fb edges
set_multicycle_path -setup 6 -from [get_clocks fb] -to [get_clocks ref_clk]
set_multicycle_path -hold 5 -from [get_clocks fb] -to [get_clocks ref_clk]

# the ckr reset is asserted asynchronously from ref and released through the two flops of ckr_reset
set_false_path -from [get_clocks ref_clk] -to [get_pins {ckr_reset.stages*/SETN ckr_reset.stages*/RESETN}]

# the capture register's reset comes from the ckr domain. The word is rewritten on every done edge
# and the core holds its integrator and drops the proportional term for the conversions around a
# divider release, so a capture lost to the reset's release is never used.
set_false_path -from [get_clocks ckr] -to [get_clocks done]

# the modulus register is reset and held by ckr flops (rst_ckr_n, div_rst). They release it while
# fb is stopped, and the first fb fall comes 13 ring edges later, more than 2 ns at 6 GHz.
set_false_path -from [get_clocks ckr] -to [get_pins {core.modulus_register.*/SETN core.modulus_register.*/RESETN}]

# the first restart modulus reaches p and ext straight only while the divider is held, and it is
# static then (it comes from the accumulator and the word, on ckr and the falling ref edge)
set_false_path -from [get_clocks {ckr ref_clk}] -to $divider_codes
