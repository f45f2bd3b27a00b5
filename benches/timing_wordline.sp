Timing wordline: arrival and energy of the scaled copy against the replica wordline
.include $ROOT/cells/predecoder.spice
.include $ROOT/cells/replica_wordline.spice
.include $ROOT/cells/timing_wordline.spice

* SUPPLY
Vsup vdd 0 PWL(0 0 1n {vdd})
Vgnd vss 0 0

* BRANCHES
* each path's enable gate and its wordline draw from their own 0 V sources
Vrep_gate vdd vdd_rep_gate 0
Vrep vdd vdd_rep 0
Vtim_gate vdd vdd_tim_gate 0
Vtim vdd vdd_tim 0

* LAUNCH
* go is high from 4 to 9 ns; the pulse window is 3 to 13 ns and an idle window of the same length
* follows, so leakage drops out of the energy
Vgo go_src 0 PWL(0 0 4n 0 4.05n {vdd} 9n {vdd} 9.05n 0)
Xgb go_src vss vss vdd vdd go sky130_fd_sc_hd__buf_2

* REPLICA WORDLINE
* each copy has an and2_2 of its own, so the enable gate sees that copy's input load, and each is
* loaded as in the tops: the delay line's start input in a read, and the echo buffer
Xrg go vdd vss vss vdd_rep_gate vdd_rep_gate rwl_en sky130_fd_sc_hd__and2_2
Xrwl rwl_en rwl vdd_rep vss replica_wordline
Xrdl rwl vss vss vss vss vss rsae rwrite_end vdd vss delay_line
Xrec rwl vss vss vdd vdd recho sky130_fd_sc_hd__buf_1

* TIMING WORDLINE
Xtg go vdd vss vss vdd_tim_gate vdd_tim_gate tw_en sky130_fd_sc_hd__and2_2
Xtwl tw_en twl vdd_tim vss timing_wordline
Xtdl twl vss vss vss vss vss tsae twrite_end vdd vss delay_line
Xtec twl vss vss vdd vdd techo sky130_fd_sc_hd__buf_1

* REFERENCES
* 100 fF charged through 10 kohm and discharged through 5 kohm (switch included) answers 693 ps on
* the rise and 347 ps on the fall, and 1 pF switched between its own branch and ground draws exactly
* C times vdd squared a pulse
Sru vdd ru go 0 switch_on
Rru ru ref 9.9k
Srd rd 0 go 0 switch_off
Rrd ref rd 4.9k
Cref ref 0 100f
Vref vdd vdd_ref 0
Son vdd_ref cs go 0 switch_on
Soff cs 0 go 0 switch_off
Cs cs 0 1p
.model switch_on sw vt={vdd/2} ron=100 roff=1e12
.model switch_off sw vt={vdd/2} ron=1e12 roff=100

.tran 2p 23n
.control
set num_threads=1
save go rwl twl ref vdd vrep#branch vtim#branch vrep_gate#branch vtim_gate#branch vref#branch
run
let supply = v(vdd)[length(v(vdd))-1]
let half = 0.5*supply

* ARRIVALS
meas tran t_rwl_rise trig v(go) val=$&half td=2n rise=1 targ v(rwl) val=$&half td=2n rise=1
meas tran t_twl_rise trig v(go) val=$&half td=2n rise=1 targ v(twl) val=$&half td=2n rise=1
meas tran t_rwl_fall trig v(go) val=$&half td=2n fall=1 targ v(rwl) val=$&half td=2n fall=1
meas tran t_twl_fall trig v(go) val=$&half td=2n fall=1 targ v(twl) val=$&half td=2n fall=1
meas tran t_ref_rise trig v(go) val=$&half td=2n rise=1 targ v(ref) val=$&half td=2n rise=1
meas tran t_ref_fall trig v(go) val=$&half td=2n fall=1 targ v(ref) val=$&half td=2n fall=1
let rwl_rise_ps = 1e12*t_rwl_rise
let twl_rise_ps = 1e12*t_twl_rise
let rise_error_ps = twl_rise_ps - rwl_rise_ps
let rwl_fall_ps = 1e12*t_rwl_fall
let twl_fall_ps = 1e12*t_twl_fall
let fall_error_ps = twl_fall_ps - rwl_fall_ps
let ref_rise_ps = 1e12*t_ref_rise
let ref_fall_ps = 1e12*t_ref_fall

* the rise may miss by 10 ps or by 2 % of the replica's arrival, whichever is larger
let allowed_ps = 0.02*rwl_rise_ps
if allowed_ps < 10
  let allowed_ps = 10
end
let rise_error_norm = rise_error_ps/allowed_ps

* ENERGY A PULSE
* charge in the pulse window less the charge of the idle window, times the supply
meas tran q_rep integ i(vrep) from=3n to=13n
meas tran q_rep_idle integ i(vrep) from=13n to=23n
meas tran q_tim integ i(vtim) from=3n to=13n
meas tran q_tim_idle integ i(vtim) from=13n to=23n
meas tran q_rep_gate integ i(vrep_gate) from=3n to=13n
meas tran q_rep_gate_idle integ i(vrep_gate) from=13n to=23n
meas tran q_tim_gate integ i(vtim_gate) from=3n to=13n
meas tran q_tim_gate_idle integ i(vtim_gate) from=13n to=23n
meas tran q_ref integ i(vref) from=3n to=13n
meas tran q_ref_idle integ i(vref) from=13n to=23n
let rwl_energy_fj = 1e15*supply*(q_rep - q_rep_idle)
let twl_energy_fj = 1e15*supply*(q_tim - q_tim_idle)
let energy_ratio = twl_energy_fj/rwl_energy_fj
let rwl_gate_energy_fj = 1e15*supply*(q_rep_gate - q_rep_gate_idle)
let twl_gate_energy_fj = 1e15*supply*(q_tim_gate - q_tim_gate_idle)
let ref_energy_ratio = (q_ref - q_ref_idle)/(1e-12*supply)

* REFERENCE CHECK
* the figures are printed only when all three references land within 3 %, so a broken measure
* leaves the rows without figures
let ref_off = 0
if abs(ref_rise_ps/693 - 1) > 0.03
  let ref_off = 1
end
if abs(ref_fall_ps/346.6 - 1) > 0.03
  let ref_off = 1
end
if abs(ref_energy_ratio - 1) > 0.03
  let ref_off = 1
end
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "ref_energy_ratio = $&ref_energy_ratio"
if ref_off > 0
  echo "reference measures are off, no figures printed"
else
  echo "rwl_rise_ps = $&rwl_rise_ps"
  echo "twl_rise_ps = $&twl_rise_ps"
  echo "rise_error_ps = $&rise_error_ps"
  echo "rise_error_norm = $&rise_error_norm"
  echo "rwl_fall_ps = $&rwl_fall_ps"
  echo "twl_fall_ps = $&twl_fall_ps"
  echo "fall_error_ps = $&fall_error_ps"
  echo "rwl_energy_fj = $&rwl_energy_fj"
  echo "twl_energy_fj = $&twl_energy_fj"
  echo "energy_ratio = $&energy_ratio"
  echo "rwl_gate_energy_fj = $&rwl_gate_energy_fj"
  echo "twl_gate_energy_fj = $&twl_gate_energy_fj"
end
.endc
.end
