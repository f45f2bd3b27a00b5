Calibration logic co-simulated with a kit-cell detector stand-in

.param vdd=1.8 wire_c=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/cal_fsm_cosim.spice

* SUPPLY
Vsup vdd 0 PWL(0 0 2n {vdd})
Vgnd vss 0 0

* CLOCK AND RESET
* 100 MHz with rising edges at 10 ns, 20 ns and so on, so reset releases at 15 ns between edges
Vclk clk_src 0 PULSE(0 {vdd} 10n 100p 100p 4.9n 10n)
Rclk clk_src clk_in 100
Xclkbuf clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Vrst rst_src 0 PWL(0 0 15n 0 15.1n {vdd})
Rrst rst_src rst_in 100
Xrstbuf rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1

XFSM clk rst_n fire code0 code1 code2 code3 rep_go clear div_en ready cal_fail vdd vss cal_fsm_cosim

* OUTPUT LOADS
* kit buf_2 inputs, as in the macro
Xload0 code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__buf_2
Xload1 code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__buf_2
Xload2 code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__buf_2
Xload3 code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__buf_2
Xload4 rep_go vss vss vdd vdd rep_go_b sky130_fd_sc_hd__buf_2
Xload5 clear vss vss vdd vdd clear_b sky130_fd_sc_hd__buf_2
Xload6 div_en vss vss vdd vdd div_en_b sky130_fd_sc_hd__buf_2
Xload7 ready vss vss vdd vdd ready_b sky130_fd_sc_hd__buf_2
Xload8 cal_fail vss vss vdd vdd cal_fail_b sky130_fd_sc_hd__buf_2

* DETECTOR STAND-IN
* Kit cells in place of the replica and detector. The detector fires at codes of 6 and above
* (code3 or code2 and code1), so the calibration must end at trim 7. The control's trial
* flag is a flip-flop on rep_go, and the latch strobes on the falling clock edge in the
* middle of the trial cycle, after clear has fallen.
Xfires code2_b code1_b code3_b vss vss vdd vdd above sky130_fd_sc_hd__a21o_1
Xtrial clk rep_go_b vss vss vdd vdd trial sky130_fd_sc_hd__dfxtp_1
Xhold fire above trial vss vss vdd vdd decision sky130_fd_sc_hd__mux2_1
Xstrobe clk vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1
Xclear clear_b vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
Xlatch strobe decision clear_n vss vss vdd vdd fire sky130_fd_sc_hd__dfrtp_1

.tran 10p 260n
.control
set num_threads=1
save clk rst_n ready code0 code1 code2 code3 cal_fail vdd
run
let half = 0.5*vdd[length(vdd)-1]

* CALIBRATION TIME
* cycles are counted from the first clock edge after reset release to the edge that raises ready
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_edge1 when v(clk)=$&half rise=1 td=$&t_release
meas tran t_edge2 when v(clk)=$&half rise=2 td=$&t_release
meas tran t_ready when v(ready)=$&half rise=1
let cal_cycles = 1 + floor((t_ready - t_edge1)/(t_edge2 - t_edge1))

* RESULT
meas tran code0_end find v(code0) at=255n
meas tran code1_end find v(code1) at=255n
meas tran code2_end find v(code2) at=255n
meas tran code3_end find v(code3) at=255n
meas tran ready_end find v(ready) at=255n
let trim = (code0_end gt half) + 2*(code1_end gt half) + 4*(code2_end gt half) + 8*(code3_end gt half)
let ready_level = ready_end gt half

echo "cal_cycles = $&cal_cycles"
echo "trim = $&trim"
echo "ready = $&ready_level"
.endc
.end
