Sense amplifier, output latch and detector


* SUPPLY
Vsup vdd 0 PWL(0 0 2n {vdd})
Vgnd vss 0 0

* DATA LINES
* the first strobe sets a known state, the next two read a one and a zero
Vinp inp_src 0 PWL(0 0 2n {vdd} 4n {vdd} 4.1n {vdd-0.1} 9n {vdd-0.1} 9.1n {vdd} 14n {vdd} 14.1n {vdd-0.1})
Vinn inn_src 0 PWL(0 0 2n {vdd} 9n {vdd} 9.1n {vdd-0.1} 14n {vdd-0.1} 14.1n {vdd})
Rinp inp_src inp 2k
Rinn inn_src inn 2k
Cinp inp vss 60f
Cinn inn vss 60f

* SENSE ENABLE
Vsae sae_in 0 PWL(0 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 16n 0 16.1n {vdd} 18n {vdd} 18.1n 0)
Xsaebuf sae_in vss vss vdd vdd sae sky130_fd_sc_hd__buf_4

XSA inp inn sae outp outn vdd vss sense_amp
XLATCH outp outn q vdd vss dout_latch
Xff clk q vss vss vdd vdd qff sky130_fd_sc_hd__dfxtp_1
Vclk clk 0 0
Cq q vss 10f

.tran 5p 19n
.control
set num_threads=1
save sae outp outn q vdd
run
let half = 0.5*vdd[length(vdd)-1]
meas tran t_one trig v(sae) val=$&half rise=2 targ v(outn) val=$&half fall=1
meas tran t_zero trig v(sae) val=$&half rise=3 targ v(outp) val=$&half fall=2
meas tran t_q_one trig v(sae) val=$&half rise=2 targ v(q) val=$&half rise=1 td=10n
meas tran t_q_zero trig v(sae) val=$&half rise=3 targ v(q) val=$&half fall=1 td=15n
let t_sense_ns = 1e9*max(t_one, t_zero)
let t_sae_q_ns = 1e9*max(t_q_one, t_q_zero)
echo "t_sense_ns = $&t_sense_ns"
echo "t_sae_q_ns = $&t_sae_q_ns"
.endc
.end
