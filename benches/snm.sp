* read SNM butterfly of the three cell flavours

Vdd vdd 0 {vdd}

* CELLS IN READ CONDITION
Xsvt vdd vdd vdd vdd 0 bitcell_svt
Xlvtpg vdd vdd vdd vdd 0 bitcell_lvtpg
Xlvt vdd vdd vdd vdd 0 bitcell_lvt

* NODE FORCING
* One storage node is tied to the sweep source, the other is left free (1e12 ohm), and the ties
* are swapped between the sweeps. Both half-cell curves then come from the same instance and
* its own mismatch draw, while the forced half-cell output only loads the source.
Vq force_q 0 0
Vqb force_qb 0 0
Rq_svt force_q xsvt.q 1e-3
Rq_lvtpg force_q xlvtpg.q 1e-3
Rq_lvt force_q xlvt.q 1e-3
Rqb_svt force_qb xsvt.qb 1e12
Rqb_lvtpg force_qb xlvtpg.qb 1e12
Rqb_lvt force_qb xlvt.qb 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let supply = @vdd[dc]
let step = supply/320

* q forced, qb free
dc Vq 0 $&supply $&step
wrdata snm_forward.txt v(xsvt.qb) v(xlvtpg.qb) v(xlvt.qb)

* qb forced, q free
alter Rq_svt 1e12
alter Rq_lvtpg 1e12
alter Rq_lvt 1e12
alter Rqb_svt 1e-3
alter Rqb_lvtpg 1e-3
alter Rqb_lvt 1e-3
dc Vqb 0 $&supply $&step
wrdata snm_reverse.txt v(xsvt.q) v(xlvtpg.q) v(xlvt.q)
.endc
.end
