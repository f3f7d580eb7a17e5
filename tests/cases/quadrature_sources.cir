* meter format test with an ideal I/Q pair
* ==============================================================================
* quadrature_sources.cir  ideal I/Q pair written with wrdata
* ==============================================================================

* I at 0.6 V peak differential, Q at 0.5 V and 90 degrees behind
vip lo_ip 0 sin(0.9 0.30 2.4g 0 0 0)
vin lo_in 0 sin(0.9 0.30 2.4g 0 0 180)
vqp lo_qp 0 sin(0.9 0.25 2.4g 0 0 -90)
vqn lo_qn 0 sin(0.9 0.25 2.4g 0 0 90)
rip lo_ip 0 1k
rin lo_in 0 1k
rqp lo_qp 0 1k
rqn lo_qn 0 1k

.tran 5p 12n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(lo_ip)-v(lo_in) v(lo_qp)-v(lo_qn) v(lo_ip)
.endc

.end
