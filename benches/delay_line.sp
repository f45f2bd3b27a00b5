Delay line: sense-enable delay at each code, the write tap and the reset edge

* SUPPLY
Vsup vdd 0 PWL(0 0 1n {vdd})
Vgnd vss 0 0

* CODE AND START
* the code counts up every 10 ns, and start is high from 3 to 7 ns of each period;
* measures begin at 2 ns, after the supply ramp's glitches
Vc0 c0_src 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Vc1 c1_src 0 PULSE(0 {vdd} 20n 100p 100p 19.9n 40n)
Vc2 c2_src 0 PULSE(0 {vdd} 40n 100p 100p 39.9n 80n)
Vc3 c3_src 0 PULSE(0 {vdd} 80n 100p 100p 79.9n 160n)
Vst st_src 0 PULSE(0 {vdd} 3n 100p 100p 3.9n 10n)
Xb0 c0_src vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 c1_src vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 c2_src vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 c3_src vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbs st_src vss vss vdd vdd start sky130_fd_sc_hd__buf_4

* write high, so the write tap runs from start
XDL start vdd code0 code1 code2 code3 sae write_end vdd vss delay_line

* LOADS
* the fixed buffer of the sense-enable split and the access-end multiplexer
Xsb sae vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
Xmx sae_b write_end vss vss vss vdd vdd done sky130_fd_sc_hd__mux2_1

.tran 5p 160n
.control
set num_threads=1
save start sae write_end vdd
run
let half = 0.5*v(vdd)[length(v(vdd))-1]
let delays = vector(16)
let k = 0
while k < 16
  let n = k + 1
  meas tran d trig v(start) val=$&half td=2n rise=$&n targ v(sae) val=$&half td=2n rise=$&n
  let delays[k] = d
  let k = k + 1
end
meas tran d_write trig v(start) val=$&half td=2n rise=1 targ v(write_end) val=$&half td=2n rise=1
meas tran d_fall trig v(start) val=$&half td=2n fall=16 targ v(sae) val=$&half td=2n fall=16
let steps = delays[1,15] - delays[0,14]
let code0_ps = 1e12*delays[0]
let code15_ps = 1e12*delays[15]
let step_min_ps = 1e12*minimum(steps)
let step_max_ps = 1e12*maximum(steps)
let write_tap_ps = 1e12*d_write
let reset_ps = 1e12*d_fall
echo "code0_ps = $&code0_ps"
echo "code15_ps = $&code15_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "write_tap_ps = $&write_tap_ps"
echo "reset_ps = $&reset_ps"
.endc
.end
