* npn13G2 vector modulator: two gilbert cells, multi-tanh doublet lower stages
.subckt vm ip in qp qn outp outn ldp ldn ti_a ti_b tq_a tq_b di_a di_b dq_a dq_b pi ni pq nq vdd vss

* i cell, doublet pair a (big device on ip)
xia1 cip ip ti_a vss npn13G2 Nx=8   $ half of the x16 device, re 3.6 ohm keeps re*gm near 0.08 at 1.2 ma
xia2 cip ip ti_a vss npn13G2 Nx=8   $ second half, separate instance so mismatch draws apart
xia3 cin in ti_a vss npn13G2 Nx=4   $ small device, 1:4 offset of vt ln 4
* i cell, doublet pair b (big device on in)
xib1 cip ip ti_b vss npn13G2 Nx=4   $ small device of pair b
xib2 cin in ti_b vss npn13G2 Nx=8   $ big device of pair b, first half
xib3 cin in ti_b vss npn13G2 Nx=8   $ second half

* i cell quad, pi high steers cip to outp
xiq1 outp pi cip vss npn13G2 Nx=8   $ up to 1.5 ma, vbe within 30 mv of the lower devices
xiq2 outn ni cip vss npn13G2 Nx=8   $ as xiq1
xiq3 outn pi cin vss npn13G2 Nx=8   $ as xiq1
xiq4 outp ni cin vss npn13G2 Nx=8   $ as xiq1

* q cell, same as i
xqa1 cqp qp tq_a vss npn13G2 Nx=8   $ as xia1
xqa2 cqp qp tq_a vss npn13G2 Nx=8   $ as xia2
xqa3 cqn qn tq_a vss npn13G2 Nx=4   $ as xia3
xqb1 cqp qp tq_b vss npn13G2 Nx=4   $ as xib1
xqb2 cqn qn tq_b vss npn13G2 Nx=8   $ as xib2
xqb3 cqn qn tq_b vss npn13G2 Nx=8   $ as xib3
xqq1 outp pq cqp vss npn13G2 Nx=8   $ as xiq1
xqq2 outn nq cqp vss npn13G2 Nx=8   $ as xiq1
xqq3 outn pq cqn vss npn13G2 Nx=8   $ as xiq1
xqq4 outp nq cqn vss npn13G2 Nx=8   $ as xiq1

* dummy doublets, on only at code 0, so the filter sees the input capacitance of an active doublet in every state
xida1 dip ip di_a vss npn13G2 Nx=8   $ as xia1
xida2 dip ip di_a vss npn13G2 Nx=8   $ as xia2
xida3 din in di_a vss npn13G2 Nx=4   $ as xia3
xidb1 dip ip di_b vss npn13G2 Nx=4   $ as xib1
xidb2 din in di_b vss npn13G2 Nx=8   $ as xib2
xidb3 din in di_b vss npn13G2 Nx=8   $ as xib3
xqda1 dqp qp dq_a vss npn13G2 Nx=8   $ as xia1
xqda2 dqp qp dq_a vss npn13G2 Nx=8   $ as xia2
xqda3 dqn qn dq_a vss npn13G2 Nx=4   $ as xia3
xqdb1 dqp qp dq_b vss npn13G2 Nx=4   $ as xib1
xqdb2 dqn qn dq_b vss npn13G2 Nx=8   $ as xib2
xqdb3 dqn qn dq_b vss npn13G2 Nx=8   $ as xib3

* dummy quads into vdd, the same collector swing and miller capacitance as the real quads
xidq1 vdd pi dip vss npn13G2 Nx=8   $ as xiq1
xidq2 vdd ni dip vss npn13G2 Nx=8   $ as xiq1
xidq3 vdd pi din vss npn13G2 Nx=8   $ as xiq1
xidq4 vdd ni din vss npn13G2 Nx=8   $ as xiq1
xqdq1 vdd pq dqp vss npn13G2 Nx=8   $ as xiq1
xqdq2 vdd nq dqp vss npn13G2 Nx=8   $ as xiq1
xqdq3 vdd pq dqn vss npn13G2 Nx=8   $ as xiq1
xqdq4 vdd nq dqn vss npn13G2 Nx=8   $ as xiq1

* loads. Gain taken here comes after the doublets and adds no drive at the
* calibration tone. At 300 ohm the quads see up to 0.3 v of forward vbc at
* 2.3 v and 85 c.
xrlp ldp outp vss rppd w=4u l=4.35u   $ 300 ohm with contacts, wide for 2.4 ma
xrln ldn outn vss rppd w=4u l=4.35u   $ as xrlp

* quad base decoupling, the sign lines must be ac ground
xcpi pi vss cap_cmim w=26u l=26u   $ 1 pf, common mode only
xcni ni vss cap_cmim w=26u l=26u   $ as xcpi
xcpq pq vss cap_cmim w=26u l=26u   $ as xcpi
xcnq nq vss cap_cmim w=26u l=26u   $ as xcpi

.ends vm
